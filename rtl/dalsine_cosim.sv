`timescale 1ns/1ps

// d_cosim's Verilator shim passes ports of at most 32 bits, so the outputs are
// split into five ports that Verilator keeps in this order.
module dalsine_cosim (
    input  logic [20:0] din,
    output logic [31:0] dout0,
    output logic [31:0] dout1,
    output logic [31:0] dout2,
    output logic [31:0] dout3,
    output logic [20:0] dout4
);

    logic        clk;
    logic        clk_cal;
    logic        rst_n;
    logic        cal_en;
    logic        cmp;
    logic [7:0]  word;
    logic [7:0]  fs;
    logic [15:0] a;
    logic [15:0] m;
    logic [15:0] l;
    logic [15:0] calsel;
    logic [7:0]  repsel;
    logic [63:0] trim;
    logic [7:0]  fsi;
    logic        pre;
    logic        stb;
    logic        calen;
    logic        ready;
    logic        cal_err;

    assign {clk, clk_cal, rst_n, cal_en, cmp, word, fs} = din;

    dalsine_logic logic_core (
        .clk(clk),
        .clk_cal(clk_cal),
        .rst_n(rst_n),
        .cal_en(cal_en),
        .word(word),
        .fs(fs),
        .cmp(cmp),
        .a(a),
        .m(m),
        .l(l),
        .calsel(calsel),
        .repsel(repsel),
        .trim(trim),
        .fsi(fsi),
        .pre(pre),
        .stb(stb),
        .calen(calen),
        .ready(ready),
        .cal_err(cal_err)
    );

    assign {dout0, dout1, dout2, dout3, dout4} =
        {a, m, l, calsel, repsel, trim, fsi, pre, stb, calen, ready, cal_err};

endmodule
