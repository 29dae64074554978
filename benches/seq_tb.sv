`timescale 1ns / 1ps

module seq_tb;

    logic clk = 0, rst_n = 0, test_en = 0;
    logic [1:0] state;
    logic el, sh, fs, tp;

    ishex_seq dut (.*);

    always #5000 clk = ~clk;

    integer cycle = 0;
    integer failures = 0;
    integer visits [0:3];
    integer release_cycle, state_start, fs_open_in_shorted, el_close_cycle, step_pos_cycle, step_neg_cycle;
    logic from_reset;
    logic [1:0] state_q;
    logic el_q, sh_q, fs_q, tp_q;
    logic primed = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL cycle %0d: %s (state %0d el %b sh %b fs %b tp %b)", cycle, what, state, el, sh, fs, tp);
    endtask

    // monitor, sampled between edges
    always @(negedge clk) begin
        cycle++;
        if (^{state, el, sh, fs, tp} === 1'bx) fail("unknown output");

        if (state == 3 && fs) fail("state 3 with fs closed");
        if (state == 3 && !(el && !sh && !tp)) fail("state 3 with wrong switches");
        if (el && sh) fail("el and sh both closed");
        if (tp && state != 1) fail("tp outside state 1");
        if (state == 1 && !(!el && sh && tp && !fs)) fail("state 1 switches");
        if (state == 2 && !fs && !(!el && sh && !tp)) fail("state 2 switches");

        if (primed && rst_n) begin
            if ((el != el_q || sh != sh_q) && !(fs && fs_q)) fail("el or sh moved with fs open");
            if (el != el_q && sh != sh_q) fail("el and sh moved on one edge");
            if (tp != tp_q) begin
                if (!(tp && state_q == 0 && state == 1) && !(!tp && state_q == 1 && state == 2))
                    fail("tp moved outside a test step");
            end

            if (state != state_q) begin
                visits[state]++;
                case ({state_q, state})
                    {2'd0, 2'd1}: begin
                        if (from_reset) begin
                            if (cycle - release_cycle < 64 || cycle - release_cycle > 67) fail("shorted length after reset");
                        end else begin
                            if (cycle - state_start != 64) fail("shorted length");
                            if (fs_open_in_shorted - state_start != 32) fail("fs closed length in shorted state");
                        end
                        step_pos_cycle = cycle;
                    end
                    {2'd1, 2'd2}: begin
                        if (cycle - step_pos_cycle != 32) fail("positive step length");
                        step_neg_cycle = cycle;
                    end
                    {2'd3, 2'd0}: ;
                    {2'd0, 2'd3}, {2'd2, 2'd3}: ;
                    default: fail("illegal state change");
                endcase
                state_start = cycle;
                from_reset = 0;
            end

            if (state == 0 && fs_q && !fs) fs_open_in_shorted = cycle;
            if (state == 2 && !fs_q && fs && cycle - step_neg_cycle != 32) fail("negative step length");
            if (el && !el_q) el_close_cycle = cycle;
            if (!fs && fs_q && el) begin
                if (cycle - el_close_cycle != 16) fail("fs opened other than 16 cycles after el");
                if (state != 3) fail("fs opened into normal without state 3");
            end
            if (state == 3 && state_q != 3 && fs_q !== 1'b1) fail("state 3 reached without fs opening on that cycle");
        end

        state_q = state; el_q = el; sh_q = sh; fs_q = fs; tp_q = tp;
        primed = 1;
    end

    // reset check, asynchronous
    always @(negedge rst_n) begin
        #1;
        if (!(state == 0 && !el && sh && fs && !tp)) fail("reset values");
    end

    task automatic reset_with(input logic request);
        rst_n = 0;
        test_en = request;
        #23000;
        foreach (visits[i]) visits[i] = 0;
        from_reset = 1;
        state_start = cycle;
        rst_n = 1;
        @(negedge clk);
        release_cycle = cycle;
    endtask

    task automatic wait_cycles(input integer n);
        repeat (n) @(negedge clk);
    endtask

    task automatic wait_state(input logic [1:0] code, input integer limit);
        integer k;
        k = 0;
        while (state != code && k < limit) begin
            @(negedge clk);
            k++;
        end
        if (state != code) fail($sformatf("state %0d not reached", code));
    endtask

    task automatic expect_visits(input integer v1, input integer v2, input string name);
        if (visits[1] != v1 || visits[2] != v2)
            fail($sformatf("%s: %0d positive and %0d negative steps, expected %0d and %0d", name, visits[1], visits[2], v1, v2));
        if (state != 3) fail($sformatf("%s: not in normal operation", name));
    endtask

    task automatic pulse_request;
        #3170 test_en = 1;
        #41000 test_en = 0;
    endtask

    initial begin
        foreach (visits[i]) visits[i] = 0;

        // reset without a request
        reset_with(0);
        wait_cycles(400);
        expect_visits(0, 0, "plain reset");

        // request held high through reset
        reset_with(1);
        wait_cycles(600);
        expect_visits(1, 1, "request at reset");
        test_en = 0;
        wait_cycles(10);

        // rising edge in normal operation
        foreach (visits[i]) visits[i] = 0;
        pulse_request;
        wait_cycles(400);
        expect_visits(1, 1, "request in normal");

        // level held high is one request
        foreach (visits[i]) visits[i] = 0;
        #2100 test_en = 1;
        wait_cycles(800);
        expect_visits(1, 1, "held request");
        test_en = 0;
        wait_cycles(10);

        // request during the shorted cycles after reset
        reset_with(0);
        wait_cycles(20);
        pulse_request;
        wait_cycles(600);
        expect_visits(1, 1, "request while shorted");

        // request during the entry after reset, every entry cycle in turn
        for (int offset = 0; offset < 18; offset++) begin
            reset_with(0);
            wait_state(0, 5);
            while (fs) @(negedge clk);
            while (!fs) @(negedge clk);
            wait_cycles(offset);
            if (state == 3) fail("entry shorter than expected");
            #1300 test_en = 1;
            wait_cycles(3);
            test_en = 0;
            wait_cycles(400);
            expect_visits(1, 1, $sformatf("request at entry cycle %0d", offset));
        end

        // request during a step and during the entry that follows a test
        reset_with(0);
        wait_state(3, 200);
        foreach (visits[i]) visits[i] = 0;
        pulse_request;
        wait_state(1, 200);
        wait_cycles(5);
        pulse_request;
        wait_cycles(700);
        expect_visits(2, 2, "request in positive step");

        foreach (visits[i]) visits[i] = 0;
        pulse_request;
        wait_state(2, 200);
        wait_cycles(33);
        if (!(fs && state == 2)) fail("not in entry after negative step");
        pulse_request;
        wait_cycles(700);
        expect_visits(2, 2, "request in entry after test");

        // reset in the middle of a step
        foreach (visits[i]) visits[i] = 0;
        pulse_request;
        wait_state(1, 200);
        wait_cycles(7);
        #1700 rst_n = 0;
        #30000;
        rst_n = 1;
        from_reset = 1;
        @(negedge clk);
        release_cycle = cycle;
        wait_cycles(400);
        if (state != 3) fail("no normal operation after reset in a step");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
