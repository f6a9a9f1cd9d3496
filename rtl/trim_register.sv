// Ganlet trim register

module trim_register (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_we,
    input  logic [5:0] trim_code,
    output logic [5:0] code
);

    // load on write enable, clear on reset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            code <= 6'd0;
        else if (trim_we)
            code <= trim_code;
    end

endmodule
