"""gunwale.bench: the benches' post scripts, apart from the layout library.

    python3 -m gunwale.bench.measure ...   figures of the ron, leak, stress and caps benches
    python3 -m gunwale.bench.probes ...    the stress benches' probe lists
    python3 -m gunwale.bench.clocks ...    the clock generator's waveform: phases, gate, duty
    python3 -m gunwale.bench.loop ...      the closed loop's gated means
    python3 -m gunwale.bench.offset ...    the input chopper's residual offset in the closed loop

Standard library only: signoff runs them with the system's python3, and a user
of the layout calls (gunwale.hv_switch, gunwale.pair, ...) never imports them."""
