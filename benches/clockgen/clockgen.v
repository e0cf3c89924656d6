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
// each cycle running from one rising edge of clk16 to the next. Every output
// is a register: gate, clk_s and the phases' falls change on rising edges,
// the phases' rises on falling edges (31.25 ns later with the bench's 50 %
// clock), so no output is decoded by gates after a register and none can
// glitch.
//
//   cycle  0, rising edge    PH2 falls, gate rises
//   cycle  0, falling edge   PH1 rises          (31.25 ns into the gate)
//   cycle  1, rising edge    gate falls         (31.25 ns after PH1 rose)
//   cycle 40, rising edge    PH1 falls, gate rises
//   cycle 40, falling edge   PH2 rises
//   cycle 41, rising edge    gate falls
//
// Why (design review of release 1, R15): the charging spike after a switch
// closes must lie under the gate, so the new phase rises inside the gating
// pulse, not at its end. The input chopper still breaks before it makes:
// half a cycle (31.25 ns) with neither phase high, at the start of the gate.
// The gate stays one cycle (62.5 ns) per transition, 62.5 ns of each 2.5 us
// half period: 2.5 %, the paper's gating duty. PH1 and PH2 are each high
// 39.5 cycles (2.46875 us) of every 40.
//
// clk_s: 2 MHz, 8 cycles, high in cycles 4..7 of each eight. 80 and 40 are
// multiples of 8, so each half period holds exactly five sample periods and
// both phases see the same pattern; clk_s falls with every gate rise and
// rises 4 cycles (250 ns) after it, so the quantizer's decision edge sits
// away from the chopper's edges and their spikes.
//
// Reset (rst high, asynchronous): both phases low (chopper open), clk_s low,
// gate high, since nothing drives the amplifier; the counter waits at IDLE,
// outside 0..79, where neither phase may rise, so a falling edge before the
// first rising edge does nothing and the first rising edge after release
// gives cycle 0 (gate): PH1 comes first, half a cycle later. A bench releases
// rst between clk16 edges; a chip would pass it through a synchronizer first.
//
// The phases are registers clocked on both edges of clk16; Verilator
// simulates that as written. In silicon it would be a dual-edge flip-flop
// (two flip-flops and a clock-driven multiplexer), which stays glitch-free.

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
    localparam [6:0] IDLE = 7'd127;

    reg  [6:0] cycle;
    wire [6:0] cycle_next = (cycle >= CHOP_CYCLES - 7'd1) ? 7'd0 : cycle + 7'd1;

    // counter, gate and sample clock: rising edges only
    always @(posedge clk16 or posedge rst) begin
        if (rst) begin
            cycle <= IDLE;
            clk_s <= 1'b0;
            gate  <= 1'b1;
        end else begin
            cycle <= cycle_next;
            clk_s <= cycle_next[2];
            gate  <= (cycle_next == 7'd0) || (cycle_next == HALF_CYCLES);
        end
    end

    // phases: the old one falls on the rising edge that starts the gate, the
    // new one rises on the falling edge inside it
    always @(posedge clk16 or negedge clk16 or posedge rst) begin
        if (rst) begin
            ph1 <= 1'b0;
            ph2 <= 1'b0;
        end else if (clk16) begin
            ph1 <= ph1 && (cycle_next < HALF_CYCLES);
            ph2 <= ph2 && (cycle_next >= HALF_CYCLES);
        end else begin
            ph1 <= cycle < HALF_CYCLES;
            ph2 <= (cycle >= HALF_CYCLES) && (cycle < CHOP_CYCLES);
        end
    end
endmodule
