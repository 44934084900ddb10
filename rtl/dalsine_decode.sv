`timescale 1ns/1ps

module dalsine_decode (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [7:0]  word,
    output logic [15:0] a,
    output logic [15:0] m,
    output logic [15:0] l
);

    logic [3:0] segment;
    logic [3:0] fraction;

    assign segment  = word[7:4];
    assign fraction = word[3:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            a <= '0;
            m <= '0;
            l <= '0;
        end else if (!enable) begin
            a <= '0;
            m <= '0;
            l <= '0;
        end else begin
            for (int i = 0; i < 16; i++) begin
                a[i] <= (4'(i) < segment);
                m[i] <= (4'(i) == segment);
                l[i] <= (4'(i) < fraction);
            end
        end
    end

endmodule
