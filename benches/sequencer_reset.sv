`timescale 1ns / 1ps

module sequencer_reset;

    localparam int OUTPUTS = 85;
    localparam int CYCLES_AFTER_BUSY = 20;

    logic        clock = 1'b0;
    logic        reset_n;
    logic [15:0] q;
    logic [15:0] pattern = 16'hb4e1;
    wire         cal, short, sae_cal, precharge, busy;
    wire  [79:0] trim;

    cal_sequencer sequencer (
        .CLK    (clock),
        .RST_N  (reset_n),
        .Q      (q),
        .CAL    (cal),
        .SHORT  (short),
        .SAE_CAL(sae_cal),
        .PRECHARGE(precharge),
        .TRIM   (trim),
        .BUSY   (busy)
    );

    always #5 clock = ~clock;

    // latch outputs
    // Q is unknown until the first calibration strobe, as at power-up, and again once the
    // host reads. Each strobe gives a new pattern from a 16-bit LFSR.
    initial q = 'x;
    always @(posedge sae_cal) begin
        #0.5;
        pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
        q = pattern;
    end

    // unknown bits
    wire [OUTPUTS-1:0] outputs = {precharge, cal, short, sae_cal, busy, trim};
    logic [OUTPUTS-1:0] unknown = '0;
    logic judging = 1'b0;
    int samples = 0;

    task automatic sample;
        for (int i = 0; i < OUTPUTS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
        samples++;
    endtask

    always @(clock) begin
        #2;
        if (judging)
            sample();
    end

    function automatic string name_of(int i);
        if (i < 80)
            return $sformatf("TRIM[%0d]", i);
        case (i)
            80: return "BUSY";
            81: return "SAE_CAL";
            82: return "SHORT";
            83: return "CAL";
            default: return "PRECHARGE";
        endcase
    endfunction

    task automatic run_to_idle(output logic fell);
        fell = 1'b0;
        for (int cycle = 0; cycle < 40 && !fell; cycle++) begin
            @(posedge clock);
            #1;
            fell = (busy === 1'b0);
        end
    endtask

    logic fell_first, fell_second;

    initial begin
        // power-up, with the reset pin unknown before the supply is up
        reset_n = 1'bx;
        #1 reset_n = 1'b0;
        #0.001 judging = 1'b1;
        sample();
        #23.3 reset_n = 1'b1;
        run_to_idle(fell_first);
        repeat (CYCLES_AFTER_BUSY) @(posedge clock);

        // host reads leave Q unknown
        q = 'x;
        repeat (4) @(posedge clock);

        // reset with the clock gated off, then again in mid-calibration, off the clock edges
        #3.7 reset_n = 1'b0;
        #0.001 sample();
        #12 reset_n = 1'b1;
        #77.3 reset_n = 1'b0;
        #0.001 sample();
        #8 reset_n = 1'b1;
        run_to_idle(fell_second);
        repeat (CYCLES_AFTER_BUSY) @(posedge clock);

        for (int i = OUTPUTS - 1; i >= 0; i--)
            if (unknown[i])
                $display("unknown output %s", name_of(i));
        $display("samples = %0d", samples);
        $display("busy_fell = %0d", fell_first && fell_second);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("reset test finished");
        $finish;
    end

endmodule
