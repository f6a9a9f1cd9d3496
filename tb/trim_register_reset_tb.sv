// Trim register reset test
`timescale 1ns/1ps

module trim_register_reset_tb;

    localparam time PERIOD = 1000ns;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n = 1'bx;
    logic       trim_we = 1'bx;
    logic [5:0] trim_code = 6'bx;
    logic [5:0] code;

    logic [5:0] bad_bits = 6'd0;
    int         checks = 0;
    int         seed = 11;

    trim_register dut (
        .clk(clk),
        .rst_n(rst_n),
        .trim_we(trim_we),
        .trim_code(trim_code),
        .code(code)
    );

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    // record every output bit that is unknown or not 0
    task automatic check(input string where);
        logic [5:0] bad;
        checks++;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            bad[bit_index] = code[bit_index] !== 1'b0;
        if ($isunknown(code) || bad != 0)
            $display("trim_register_reset_tb: %s at %0t: code %b", where, $time, code);
        bad_bits |= bad;
    endtask

    task automatic report(input string group);
        $display("trim_register_reset_tb: %-40s checks %3d, bad bits %b", group, checks, bad_bits);
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);

        // reset with the clock stopped and every input unknown
        #(PERIOD / 3) rst_n = 1'b0;
        #1ns check("reset without a clock");
        report("asynchronous reset, clock stopped");

        // start the clock with the inputs still unknown
        clock_on = 1'b1;
        repeat (4) begin
            @(posedge clk);
            #1ns check("unknown inputs in reset");
        end
        report("unknown inputs in reset");

        // change the inputs to random and unknown values around every edge
        for (int step = 0; step < 200; step++) begin
            @(negedge clk);
            trim_we = (step % 4 == 0) ? 1'bx : $random(seed);
            trim_code = (step % 3 == 0) ? 6'bx : $random(seed);
            @(posedge clk);
            #1ns check("random inputs in reset");
            trim_code = $random(seed);
            #(PERIOD / 2 - 2ns) check("random inputs in reset");
        end
        report("random and unknown inputs in reset");

        // release with the enable low and trim_code unknown or random
        @(negedge clk);
        trim_we = 1'b0;
        trim_code = 6'bx;
        rst_n = 1'b1;
        #1ns check("just after release");
        for (int step = 0; step < 50; step++) begin
            @(posedge clk);
            #1ns check("after release, trim_we low");
            @(negedge clk);
            trim_code = (step % 2 == 0) ? 6'bx : $random(seed);
            #1ns check("after release, trim_we low");
        end
        report("released with trim_we low");

        $display("reset_unknowns = %0d", $countones(bad_bits));
        $finish;
    end

    // stop a test that hangs without its result line
    initial begin
        #(PERIOD * 2000);
        $display("trim_register_reset_tb: time-out");
        $fatal(1);
    end

endmodule
