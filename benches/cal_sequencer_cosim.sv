`timescale 1ns / 1ps

// Icarus top for d_cosim
// The ivlng shim carries each port in one 32-bit word and hangs on the 80-bit
// TRIM bus, so this wrapper splits it into one 5-bit port a column. The bits
// keep their order, so the cosimulation's output vector is still TRIM79 ... TRIM0.
module cal_sequencer_cosim (
    input         CLK,
    input         RST_N,
    input  [15:0] Q,
    output        CAL,
    output        SHORT,
    output        SAE_CAL,
    output        PRECHARGE,
    output [4:0]  CODE15, CODE14, CODE13, CODE12, CODE11, CODE10, CODE9, CODE8,
    output [4:0]  CODE7, CODE6, CODE5, CODE4, CODE3, CODE2, CODE1, CODE0,
    output        BUSY
);

    // power-up reset edge
    // The shim sets every input to 0 before any process waits, so a reset held
    // low from time 0 would never be seen. Hold it high for the first picosecond.
    logic power_up = 1'b1;
    initial #1ps power_up = 1'b0;

    cal_sequencer sequencer (
        .CLK    (CLK),
        .RST_N  (RST_N | power_up),
        .Q      (Q),
        .CAL    (CAL),
        .SHORT  (SHORT),
        .SAE_CAL(SAE_CAL),
        .PRECHARGE(PRECHARGE),
        .TRIM   ({CODE15, CODE14, CODE13, CODE12, CODE11, CODE10, CODE9, CODE8,
                  CODE7, CODE6, CODE5, CODE4, CODE3, CODE2, CODE1, CODE0}),
        .BUSY   (BUSY)
    );

endmodule
