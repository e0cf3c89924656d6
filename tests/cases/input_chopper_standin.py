"""The recipe of tests/cases/input_chopper_standin.spice, the schematic stand-in for
input_chopper until the drawn cell lands: netlists/hv_switch.spice twice, flattened
with its inner nets and devices prefixed P_ (IN=INP, OA=XP, OB=XN) and N_ (IN=INN,
OA=XN, OB=XP), netlists/input_caps.spice as it is, and CH_fb of lv transmission
gates. tests/test_offset_bench.py holds the committed file to it;
`python3 tests/cases/input_chopper_standin.py` writes it."""
from pathlib import Path

MODELS = ('sg13_hv_nmos', 'sg13_hv_pmos', 'sg13_lv_nmos', 'sg13_lv_pmos', 'cap_cmim', 'isolbox')
GLOBAL = ('PH1', 'PH2', 'VDD', 'VSS')

CH_FB = """* CH_fb: lv transmission gates, PH1 VON->FBP and VOP->FBN, PH2 crossed; each gate's
* complement from an inverter of its phase
XF_MI1N F_PH1B PH1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XF_MI1P F_PH1B PH1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XF_MI2N F_PH2B PH2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XF_MI2P F_PH2B PH2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XF_M1PN FBP PH1 VON VSS sg13_lv_nmos w=1u l=0.13u ng=1
XF_M1PP FBP F_PH1B VON VDD sg13_lv_pmos w=2u l=0.13u ng=1
XF_M1NN FBN PH1 VOP VSS sg13_lv_nmos w=1u l=0.13u ng=1
XF_M1NP FBN F_PH1B VOP VDD sg13_lv_pmos w=2u l=0.13u ng=1
XF_M2PN FBP PH2 VOP VSS sg13_lv_nmos w=1u l=0.13u ng=1
XF_M2PP FBP F_PH2B VOP VDD sg13_lv_pmos w=2u l=0.13u ng=1
XF_M2NN FBN PH2 VON VSS sg13_lv_nmos w=1u l=0.13u ng=1
XF_M2NP FBN F_PH2B VON VDD sg13_lv_pmos w=2u l=0.13u ng=1"""


def subckt(path):
    """(first line, ports, body lines) of the one subcircuit of a generated netlist."""
    lines = Path(path).read_text().splitlines()
    start = next(i for i, l in enumerate(lines) if l.lower().startswith('.subckt'))
    end = next(i for i, l in enumerate(lines) if l.lower().startswith('.ends'))
    return lines[0], lines[start].split()[2:], lines[start + 1:end]


def flat(lines, ports, prefix):
    """Device lines with their inner nets and names prefixed, ports mapped."""
    out = []
    for line in lines:
        if line.startswith('*'):
            out.append(line)
            continue
        f = line.split()
        k = next(i for i, x in enumerate(f) if x in MODELS)
        nets = [ports.get(n, n if n in GLOBAL else prefix + n) for n in f[1:k]]
        out.append(' '.join([f[0][0] + prefix + f[0][1:]] + nets + f[k:]))
    return out


def standin(root):
    root = Path(root)
    head_sw, ports_sw, sw = subckt(root / 'netlists' / 'hv_switch.spice')
    head_c, ports_c, caps = subckt(root / 'netlists' / 'input_caps.spice')
    assert ports_sw == ['IN', 'OA', 'OB', 'PH1', 'PH2', 'VDD', 'VSS'], ports_sw
    assert ports_c == ['XP', 'XN', 'VGP', 'VGN', 'FBP', 'FBN', 'VSS'], ports_c
    text = [
        "* Schematic stand-in for input_chopper until the drawn cell lands (recipe:",
        "* tests/cases/input_chopper_standin.py): netlists/hv_switch.spice twice, flattened,",
        "* inner nets and devices prefixed P_ (IN=INP, OA=XP, OB=XN) and N_ (IN=INN, OA=XN,",
        "* OB=XP); then netlists/input_caps.spice as it is; then CH_fb of lv transmission gates.",
        f"* from: {head_sw[2:].split(';')[0]}",
        f"* from: {head_c[2:].split(';')[0]}",
        ".subckt input_chopper INP INN VGP VGN VOP VON PH1 PH2 VDD VSS",
        "* CH_in: the switch on INP",
        *flat(sw, {'IN': 'INP', 'OA': 'XP', 'OB': 'XN'}, 'P_'),
        "* CH_in: the switch on INN",
        *flat(sw, {'IN': 'INN', 'OA': 'XN', 'OB': 'XP'}, 'N_'),
        "* C_in and C_fb",
        *caps,
        CH_FB,
        ".ends input_chopper",
    ]
    return "\n".join(text) + "\n"


if __name__ == '__main__':
    here = Path(__file__).resolve().parent
    (here / 'input_chopper_standin.spice').write_text(standin(here.parent.parent))
