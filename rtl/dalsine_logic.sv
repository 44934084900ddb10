`timescale 1ns/1ps

module dalsine_logic (
    input  logic        clk,
    input  logic        clk_cal,
    input  logic        rst_n,
    input  logic        cal_en,
    input  logic [7:0]  word,
    input  logic [7:0]  fs,
    input  logic        cmp,
    output logic [15:0] a,
    output logic [15:0] m,
    output logic [15:0] l,
    output logic [15:0] calsel,
    output logic [7:0]  repsel,
    output logic [63:0] trim,
    output logic [7:0]  fsi,
    output logic        pre,
    output logic        stb,
    output logic        calen,
    output logic        ready,
    output logic        cal_err
);

    logic rst_cal_n;
    logic rst_clk_n;
    logic cal_en_sync;
    logic calmode_sync;
    logic ready_sync;

    // reset synchronisers
    dalsine_sync #(.RESET_VALUE(1'b0)) reset_cal (
        .clk(clk_cal), .rst_n(rst_n), .d(1'b1), .q(rst_cal_n)
    );

    dalsine_sync #(.RESET_VALUE(1'b0)) reset_clk (
        .clk(clk), .rst_n(rst_n), .d(1'b1), .q(rst_clk_n)
    );

    // CAL_EN is released with the reset, so it is valid at the first active edge
    dalsine_sync #(.RESET_VALUE(1'b1)) cal_en_cal (
        .clk(clk_cal), .rst_n(rst_n), .d(cal_en), .q(cal_en_sync)
    );

    // search domain
    dalsine_search search (
        .clk_cal(clk_cal),
        .rst_n(rst_cal_n),
        .cal_en(cal_en_sync),
        .cmp(cmp),
        .fs(fs),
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

    // crossings into the decode domain
    dalsine_sync #(.RESET_VALUE(1'b1)) calmode_clk (
        .clk(clk), .rst_n(rst_clk_n), .d(calen), .q(calmode_sync)
    );

    dalsine_sync #(.RESET_VALUE(1'b0)) ready_clk (
        .clk(clk), .rst_n(rst_clk_n), .d(ready), .q(ready_sync)
    );

    // decode domain
    dalsine_decode decode (
        .clk(clk),
        .rst_n(rst_clk_n),
        .enable(ready_sync && !calmode_sync),
        .word(word),
        .a(a),
        .m(m),
        .l(l)
    );

endmodule
