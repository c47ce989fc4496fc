// Segmented decoder with a falling-edge output register for the current-steering array.
`timescale 1ns/1ps

module decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic [7:0]  d,
    output logic [14:0] t,
    output logic [3:0]  b
);

    // THERMOMETER DECODE
    logic [3:0]  segment;
    logic [14:0] thermometer;

    assign segment = d[7:4];

    always_comb begin
        for (int i = 0; i < 15; i++)
            thermometer[i] = (segment > i);
    end

    // RESET
    // Power-down holds the register in reset like rst_n, so the latches, open while the clock
    // buffer is stopped, see a defined code.
    logic arst_n;
    assign arst_n = rst_n & ~pd;

    // OUTPUT REGISTER
    // Reset goes to midscale (code 128) so the line carries no differential current.
    always_ff @(negedge clk or negedge arst_n) begin
        if (!arst_n) begin
            t <= 15'h00ff;
            b <= 4'h0;
        end else begin
            t <= thermometer;
            b <= d[3:0];
        end
    end

endmodule
