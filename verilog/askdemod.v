// =============================================================================
// askdemod.v   behavioural model of the ASK demodulator
// =============================================================================

`timescale 1ns/1ps

// Delays are the typ latencies in tests/cases/verilog/prbs240k_typ.txt, which
// python3 -m tams.edges measured on the transistor-level prbs240k run.
module askdemod #(
    parameter real RISE_DELAY_NS = 214.366,
    parameter real FALL_DELAY_NS = 229.411,
    parameter real BIT_PERIOD_NS = 1.0e9 / 240.0e3
) (
`ifdef USE_POWER_PINS
    inout  vdd,
    inout  vss,
`endif
    input  in,
    output out
);

    // The cell decodes from the start of bit 4, three bits after power-up.
    localparam real SETTLE_NS = 3.0 * BIT_PERIOD_NS;

    // supply state
`ifdef USE_POWER_PINS
    wire power_good = (vdd === 1'b1) && (vss === 1'b0);
`else
    wire power_good = 1'b1;
`endif

    // Inertial delays on both nets. A supply drop cancels a pending settle,
    // so settled rises SETTLE_NS after the supply last became good.
    wire settled;
    wire delayed;

    assign #(SETTLE_NS, 0.0)              settled = power_good;
    assign #(RISE_DELAY_NS, FALL_DELAY_NS) delayed = in;

    assign out = (power_good && settled) ? delayed : 1'bx;

endmodule
