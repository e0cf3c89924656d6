* ref_chopper study: device sizes, shared by its decks (w, l in m; ng fingers)
* REF4 line: chopper
.param w_p=4u l_p=0.4u w_n=2u l_n=0.45u
* REF4 line: the P gate's level shifter (hv, sources and wells on REF4) and
* the gate load XND on its other node
.param w_lsp=0.5u l_lsp=0.4u w_lsn=1u l_lsn=0.45u w_nd=1u l_nd=0.45u
* REF4 bits: code transmission gate (hv) and VSS code switch (hv)
.param w_tgn=1u l_tgn=0.45u w_tgp=2u l_tgp=0.4u w_cz=1u l_cz=0.45u
* REF8 line: chopper (lv transmission gate to REF8, lv nmos to VSS)
.param w_p8n=1u l_p8n=0.13u w_p8p=2u l_p8p=0.13u w_n8=1u l_n8=0.13u
* REF8 bits: code transmission gate and VSS code switch (lv)
.param w_t8n=0.5u l_t8n=0.13u w_t8p=1u l_t8p=0.13u w_cz8=0.5u l_cz8=0.13u
* lv inverters (logic drivers)
.param w_invn=1u w_invp=2u l_inv=0.13u
