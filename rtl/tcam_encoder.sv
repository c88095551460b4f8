`timescale 1ns/1ps

module tcam_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] match,
    output logic [3:0]  addr,
    output logic        hit
);

    logic [3:0] first;

    // lowest matching row wins
    always_comb begin
        first = 4'd0;
        for (int row = 15; row >= 0; row--)
            if (match[row])
                first = 4'(row);
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            addr <= 4'd0;
            hit  <= 1'b0;
        end else begin
            addr <= first;
            hit  <= |match;
        end

endmodule
