// ---------------------------------------------------------------------------
// logic_reset.sv    unknown controller outputs after reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset;

    // -----------------------------------------------------------------------
    // Controller, every input unknown
    // -----------------------------------------------------------------------
    logic       clk        = 1'bx;
    logic       rst_n      = 1'bx;
    logic       start      = 1'bx;
    logic       sample_bit = 1'bz;
    logic [7:0] dither;
    logic       stream_data;
    logic       stream_valid;
    logic       done;

    selftest controller (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (start),
        .sample_bit   (sample_bit),
        .dither       (dither),
        .stream_data  (stream_data),
        .stream_valid (stream_valid),
        .done         (done)
    );

    wire [10:0] outputs = {dither, stream_data, stream_valid, done};

    // -----------------------------------------------------------------------
    // Clock and checks
    // -----------------------------------------------------------------------
    // 17 MHz sample clock, 10 ns high and 48.8 ns low
    localparam realtime HIGH_NS = 10.0;
    localparam realtime LOW_NS  = 48.8;

    logic [10:0] unknown = '0;

    // One clock from the low phase, ending in the middle of the next one
    task automatic cycle();
        #(LOW_NS / 2.0) clk = 1'b1;
        #HIGH_NS        clk = 1'b0;
        #(LOW_NS / 2.0);
    endtask

    // Output bits that are X or Z, counted and added to the mask
    task automatic check(string name);
        int count;
        count = 0;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                count++;
                unknown[bit_index] = 1'b1;
            end
        end
        $display("%s = %0d    outputs %b", name, count, outputs);
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    initial begin
        int total;

        // Reset with the clock stopped at X, so no edge can help
        #20.0 rst_n = 1'b0;
        #20.0 check("reset_clock_stopped");

        // Clock running in reset, start and sample bit still unknown
        clk = 1'b0;
        sample_bit = 1'bx;
        repeat (8) cycle();
        check("reset_clock_low");
        #(LOW_NS / 2.0) clk = 1'b1;
        #(HIGH_NS / 2.0) check("reset_clock_high");
        #(HIGH_NS / 2.0) clk = 1'b0;
        #(LOW_NS / 2.0);

        // Out of reset in the low phase with start low, sample bit unknown
        start = 1'b0;
        rst_n = 1'b1;
        repeat (4) cycle();
        check("running_clock_low");
        #(LOW_NS / 2.0) clk = 1'b1;
        #(HIGH_NS / 2.0) check("running_clock_high");

        total = 0;
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            total += unknown[bit_index];
        $display("unknown_mask = %b", unknown);
        $display("unknown_outputs = %0d", total);
        $display("checked_outputs = %0d", $bits(outputs));
        $finish;
    end

endmodule
