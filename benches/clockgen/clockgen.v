// clockgen: the benches' clock generator (bench side, not signed off).
// Divides a 16 MHz clock into the two chop phases (200 kHz), the modulator's
// sample clock (2 MHz) and its gating pulse, all from one counter so that the
// three keep a fixed relation: the gain loss of 2.5 % is well defined only
// while gate, chop and sample come from the same 16 MHz clock (An
// Energy-Efficient 3.7-nV/sqrt(Hz) Bridge Readout IC With a Stable Bridge
// Offset Compensation Scheme, JSSC 2019, Section III-C; Architecture of
// release 1, section 2).
// Built for ngspice's d_cosim by Verilator (`ngspice vlnggen clockgen.v`).
//
// One chop period is 80 cycles of clk16 (5 us); `cycle` counts them, 0..79,
// and every output is a register decoded from the cycle it will hold, so all
// of them change on the same clk16 edge and none can glitch.
//
//   cycle   0        gate; neither phase   (PH2 -> PH1 transition)
//   cycle   1..39    PH1
//   cycle  40        gate; neither phase   (PH1 -> PH2 transition)
//   cycle  41..79    PH2
//
// Why: the input chopper needs break-before-make, so each transition has one
// clk16 cycle (62.5 ns) in which neither phase conducts; gating the modulator
// in exactly that cycle makes gate = !(ph1 | ph2), one pulse per transition,
// 62.5 ns of each 2.5 us half period: 2.5 %, the paper's gating duty. The
// falling phase's charge injection and the break both fall inside the gate;
// the settling after the rising phase's edge does not.
//
// clk_s: 2 MHz, 8 cycles, high in cycles 4..7 of each eight. 80 and 40 are
// multiples of 8, so each half period holds exactly five sample periods and
// both phases see the same pattern; clk_s falls with every chop transition
// and rises 4 cycles (250 ns) after it, so the quantizer's decision edge sits
// midway between the chopper's edges, away from their spikes.
//
// Reset (rst high, asynchronous): both phases low (chopper open), clk_s low,
// gate high, since nothing drives the amplifier; the counter waits at cycle
// 79, so the first clk16 edge after release gives cycle 0 (gate) and PH1
// comes first. A bench releases rst between clk16 edges; a chip would pass it
// through a synchronizer first.

module clockgen (
    input  wire clk16,
    input  wire rst,
    output reg  ph1,
    output reg  ph2,
    output reg  clk_s,
    output reg  gate
);
    localparam [6:0] CHOP_CYCLES = 7'd80;
    localparam [6:0] HALF_CYCLES = 7'd40;

    reg  [6:0] cycle;
    wire [6:0] cycle_next = (cycle == CHOP_CYCLES - 7'd1) ? 7'd0 : cycle + 7'd1;

    always @(posedge clk16 or posedge rst) begin
        if (rst) begin
            cycle <= CHOP_CYCLES - 7'd1;
            ph1   <= 1'b0;
            ph2   <= 1'b0;
            clk_s <= 1'b0;
            gate  <= 1'b1;
        end else begin
            cycle <= cycle_next;
            ph1   <= (cycle_next != 7'd0) && (cycle_next < HALF_CYCLES);
            ph2   <= cycle_next > HALF_CYCLES;
            clk_s <= cycle_next[2];
            gate  <= (cycle_next == 7'd0) || (cycle_next == HALF_CYCLES);
        end
    end
endmodule
