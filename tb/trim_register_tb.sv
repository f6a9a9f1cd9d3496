// Trim register testbench
`timescale 1ns/1ps

module trim_register_tb;

    localparam time PERIOD = 1000ns;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim_we = 1'b0;
    logic [5:0] trim_code = 6'd0;
    logic [5:0] code;

    logic [5:0] expected = 6'd0;
    int         failures = 0;
    int         checks = 0;
    int         seed = 7;

    trim_register dut (
        .clk(clk),
        .rst_n(rst_n),
        .trim_we(trim_we),
        .trim_code(trim_code),
        .code(code)
    );

    always #(PERIOD / 2) clk = ~clk;

    // compare the output with the model
    task automatic check(input string where);
        checks++;
        if (code !== expected) begin
            failures++;
            $display("trim_register_tb: %s at %0t: code %b, expected %b", where, $time, code, expected);
        end
    endtask

    // Run one clock cycle. The inputs change at the falling edge, the model follows the rising
    // edge, and the output is checked just after that edge and again just before the next one.
    task automatic cycle(input logic we, input logic [5:0] value);
        @(negedge clk);
        trim_we = we;
        trim_code = value;
        @(posedge clk);
        if (rst_n && we)
            expected = value;
        #1ns check("after the edge");
        #(PERIOD - 2ns) check("before the next edge");
    endtask

    task automatic write(input logic [5:0] value);
        cycle(1'b1, value);
    endtask

    task automatic hold(input logic [5:0] value);
        cycle(1'b0, value);
    endtask

    task automatic report(input string group);
        $display("trim_register_tb: %-36s checks %4d, failures %0d", group, checks, failures);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // hold reset, then release it
        repeat (2) @(posedge clk);
        #1ns check("in reset");
        @(negedge clk) rst_n = 1'b1;
        hold(6'd0);
        report("reset at start");

        // write every code once
        for (int value = 0; value < 64; value++)
            write(value[5:0]);
        report("writes of every code");

        // hold with the enable low
        for (int value = 1; value < 64; value += 9) begin
            write(value[5:0]);
            repeat (3) hold(value[5:0]);
        end
        report("holds with trim_we low");

        // move trim_code while the enable is low
        write(6'b101010);
        for (int value = 0; value < 64; value++)
            hold(value[5:0]);
        write(6'b010101);
        for (int step = 0; step < 20; step++) begin
            @(negedge clk) trim_we = 1'b0;
            repeat (4) begin
                #(PERIOD / 10) trim_code = $random(seed);
            end
            #(PERIOD / 10 - 1ns) trim_code = ~code;
            @(posedge clk);
            #1ns check("after trim_code moved with trim_we low");
            trim_code = $random(seed);
        end
        report("trim_code changing with trim_we low");

        // reset in mid-cycle, and write while reset is held
        write(6'b111111);
        @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        expected = 6'd0;
        #1ns check("just after rst_n fell");
        write(6'b100001);
        write(6'b011110);
        @(negedge clk);
        trim_we = 1'b0;
        rst_n = 1'b1;
        repeat (3) hold(6'b110011);
        write(6'b001100);
        report("reset in the middle");

        // write back to back, then mix writes and holds at random
        for (int value = 63; value >= 0; value -= 3)
            write(value[5:0]);
        for (int step = 0; step < 400; step++)
            cycle($random(seed) % 3 == 0, $random(seed));
        report("back-to-back and random writes");

        $display("failures = %0d", failures);
        $finish;
    end

    // stop a bench that hangs without its result line
    initial begin
        #(PERIOD * 5000);
        $display("trim_register_tb: time-out");
        $fatal(1);
    end

endmodule
