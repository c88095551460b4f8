`timescale 1ns/1ps

module tcam_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        search,
    input  logic [15:0] match,
    output logic [3:0]  addr,
    output logic        hit
);

    logic [3:0] first;
    logic       searched;

    // Lowest matching row wins. A select rather than an if, so that an unknown match bit makes the address
    // unknown in simulation as it would be in gates.
    always_comb begin
        first = 4'd0;
        for (int row = 15; row >= 0; row--)
            first = match[row] ? 4'(row) : first;
    end

    // The match latches hold their power-up state until the first search ends. A search taken at one clk rise
    // sets the flag there, so the outputs stay 0 until its match vector is registered at the next rise.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            searched <= 1'b0;
        else if (search)
            searched <= 1'b1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            addr <= 4'd0;
            hit  <= 1'b0;
        end else begin
            addr <= searched ? first : 4'd0;
            hit  <= searched & |match;
        end

endmodule
