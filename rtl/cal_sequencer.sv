`timescale 1ns / 1ps

module cal_sequencer (
    input         CLK,
    input         RST_N,
    input  [15:0] Q,
    output        CAL,
    output        SHORT,
    output        SAE_CAL,
    output        PRECHARGE,
    output [79:0] TRIM,
    output        BUSY
);

    localparam int COLUMNS = 16;
    localparam int BITS = 5;
    localparam logic [BITS-1:0] MID_CODE = 5'b10000;

    logic                      gated_clock;
    logic [1:0]                reset_sync;
    logic                      busy;
    logic                      short_phase;
    logic                      strobe_phase;
    logic [BITS:0]             test_bit;
    logic [COLUMNS*BITS-1:0]   trim;

    // clock gate
    // The latch samples BUSY while CLK is low, so the edge that clears BUSY still
    // reaches the flip-flops and every later edge is blocked.
    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clock),
        .CLK (CLK),
        .GATE(busy)
    );

    // reset release synchroniser
    // It runs on the gated clock too, which reset opens by setting BUSY.
    always_ff @(posedge gated_clock or negedge RST_N)
        if (!RST_N)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    // successive approximation, two cycles a bit
    // The edge that ends a strobe takes each column's decision, sets the next bit and closes the
    // short again, so the latch resets while the bit lines settle.
    // Start with a warm-up strobe at the mid code whose decision is dropped. The first strobe after
    // reset decides higher than one that follows another, and bit 4 alone would then be set by it.
    always_ff @(posedge gated_clock or negedge RST_N)
        if (!RST_N) begin
            busy         <= 1'b1;
            short_phase  <= 1'b0;
            strobe_phase <= 1'b0;
            test_bit     <= 6'b100000;
            trim         <= {COLUMNS{MID_CODE}};
        end else if (reset_sync[1] && busy) begin
            if (short_phase) begin
                short_phase  <= 1'b0;
                strobe_phase <= 1'b1;
            end else if (strobe_phase) begin
                strobe_phase <= 1'b0;
                for (int c = 0; c < COLUMNS; c++)
                    for (int b = 0; b < BITS; b++) begin
                        if (test_bit[b])
                            trim[BITS*c+b] <= Q[c];
                        if (test_bit[b+1])
                            trim[BITS*c+b] <= 1'b1;
                    end
                test_bit <= test_bit >> 1;
                if (test_bit[0])
                    busy <= 1'b0;
                else
                    short_phase <= 1'b1;
            end else begin
                short_phase <= 1'b1;
                for (int c = 0; c < COLUMNS; c++)
                    for (int b = 0; b < BITS; b++)
                        if (test_bit[b])
                            trim[BITS*c+b] <= 1'b1;
            end
        end

    assign CAL     = busy;
    assign SHORT   = short_phase;
    assign SAE_CAL = strobe_phase;
    // Request the precharge through reset and until the synchroniser releases, at least one clock
    // period after RST_N rises. Bit lines left near VSS by a slow power-up, or by sleep, are then
    // at VDD before the first short charges them from the shared VREF pin.
    assign PRECHARGE = ~reset_sync[1];
    assign TRIM    = trim;
    assign BUSY    = busy;

endmodule
