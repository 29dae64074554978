`timescale 1ns / 1ps

// every register starts unknown in Icarus; reset alone must make every output known
module seq_reset_tb;

    logic clk = 0, rst_n, test_en = 0;
    logic [1:0] state;
    logic el, sh, fs, tp;
    integer unknown = 0;

    ishex_seq dut (.*);

    always #5000 clk = ~clk;

    function automatic integer unknown_bits(input logic [5:0] outputs);
        integer count = 0;
        for (int index = 0; index < 6; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count++;
        return count;
    endfunction

    initial begin
        // asynchronous reset asserted from power-up, checked before any clock edge
        #1 rst_n = 0;
        #1 unknown += unknown_bits({state, el, sh, fs, tp});

        // released between edges, then every cycle with and without a request
        #22000 rst_n = 1;
        repeat (200) begin
            @(negedge clk);
            unknown += unknown_bits({state, el, sh, fs, tp});
        end
        test_en = 1;
        repeat (400) begin
            @(negedge clk);
            unknown += unknown_bits({state, el, sh, fs, tp});
        end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
