`timescale 1ns/1ps

module decoder_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        pd = 1'b0;
    logic [7:0]  d = 8'd0;
    logic [14:0] t;
    logic [3:0]  b;

    decoder dut (.clk(clk), .rst_n(rst_n), .pd(pd), .d(d), .t(t), .b(b));

    always #5 clk = ~clk;

    // SCOREBOARD
    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    int codes_checked = 0;
    int rises_checked = 0;
    int falls_checked = 0;
    int reset_checks = 0;
    int pd_checks = 0;
    bit reset_seen = 1'b0;
    logic [7:0] held;  // code the register should hold

    function automatic logic [14:0] thermometer_of(input logic [7:0] code);
        return 15'((16'd1 << code[7:4]) - 16'd1);
    endfunction

    task automatic check(input logic [7:0] code, input string what);
        logic [18:0] seen;
        logic [18:0] want;
        seen = {t, b};
        want = {thermometer_of(code), code[3:0]};
        checks++;
        if (reset_seen)
            for (int i = 0; i < 19; i++)
                if (seen[i] === 1'bx || seen[i] === 1'bz)
                    unknown_outputs++;
        if (seen !== want) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0t ps, %s: code %0d, t = %h b = %h, expected t = %h b = %h",
                         $realtime, what, code, t, b, want[18:4], want[3:0]);
        end
    endtask

    // Change d just after the rising edge, check that the old code is held up to
    // the falling edge and the new one appears just after it.
    task automatic clock_in(input logic [7:0] code);
        @(posedge clk);
        #1 d = code;
        #3.5 check(held, "held before falling edge");
        @(negedge clk);
        #0.5 held = code;
        check(held, "after falling edge");
    endtask

    // Assert reset between clock edges, hold it over one falling edge with a
    // different code on d, and release it between edges again.
    task automatic reset_pulse(input logic [7:0] code, input realtime offset);
        clock_in(code);
        #(offset) rst_n = 1'b0;
        reset_seen = 1'b1;
        #0.1 held = 8'd128;
        check(held, "reset asserted");
        reset_checks++;
        d = ~code;
        @(negedge clk);
        #0.5 check(held, "reset held over falling edge");
        reset_checks++;
        #2.3 rst_n = 1'b1;
        #0.1 check(held, "reset released");
        reset_checks++;
    endtask

    // Power-down holds the register at midscale like reset, over two falling edges with another
    // code on d, and the next falling edge after it loads d again.
    task automatic pd_pulse(input logic [7:0] code, input realtime offset);
        clock_in(code);
        #(offset) pd = 1'b1;
        #0.1 held = 8'd128;
        check(held, "power-down asserted");
        pd_checks++;
        d = ~code;
        repeat (2) begin
            @(negedge clk);
            #0.5 check(held, "power-down held over falling edge");
            pd_checks++;
        end
        #2.3 pd = 1'b0;
        #0.1 check(held, "power-down released");
        pd_checks++;
        @(negedge clk);
        #0.5 held = ~code;
        check(held, "first falling edge after power-down");
        pd_checks++;
    endtask

    initial begin
        // POWER-UP RESET
        #2.3 rst_n = 1'b0;
        reset_seen = 1'b1;
        #0.2 held = 8'd128;
        check(held, "power-up reset");
        reset_checks++;
        d = 8'd255;
        repeat (2) begin
            @(negedge clk);
            #0.5 check(held, "reset held over falling edge");
            reset_checks++;
        end
        #2.2 rst_n = 1'b1;
        #0.1 check(held, "reset released");
        reset_checks++;

        // EVERY CODE
        for (int code = 0; code < 256; code++) begin
            clock_in(8'(code));
            codes_checked++;
        end

        // ADJACENT CODES, BOTH DIRECTIONS
        for (int code = 0; code < 255; code++) begin
            clock_in(8'(code));
            clock_in(8'(code + 1));
            rises_checked++;
            clock_in(8'(code));
            falls_checked++;
        end

        // ASYNCHRONOUS RESET FROM EXTREME AND CARRY CODES
        reset_pulse(8'd0, 0.9);
        clock_in(8'd255);
        reset_pulse(8'd255, 3.2);
        clock_in(8'd0);
        reset_pulse(8'd127, 5.7);
        clock_in(8'd129);
        reset_pulse(8'd129, 7.4);
        clock_in(8'd127);
        reset_pulse(8'd240, 2.6);
        clock_in(8'd15);

        // POWER-DOWN FROM EXTREME CODES
        pd_pulse(8'd255, 1.3);
        clock_in(8'd0);
        pd_pulse(8'd0, 6.1);
        clock_in(8'd200);

        // COMPLETENESS
        if (checks == 0 || codes_checked != 256 || rises_checked != 255 ||
            falls_checked != 255 || reset_checks == 0 || pd_checks != 10) begin
            failures++;
            $display("incomplete run: %0d checks, %0d codes, %0d rising and %0d falling changes, %0d reset checks, %0d power-down checks",
                     checks, codes_checked, rises_checked, falls_checked, reset_checks, pd_checks);
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
