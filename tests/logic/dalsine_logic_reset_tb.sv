`timescale 1ns/1ps

module dalsine_logic_reset_tb;

    localparam int OUTPUT_BITS = 149;

    logic       clk = 1'b0;
    logic       clk_cal = 1'b0;
    logic       clocks_on = 1'b0;
    logic       rst_n;
    logic       cal_en = 1'b1;
    logic [7:0] word = 8'h5a;
    logic [7:0] fs = 8'd255;
    logic       cmp = 1'b0;

    wire [15:0] a;
    wire [15:0] m;
    wire [15:0] l;
    wire [15:0] calsel;
    wire [7:0]  repsel;
    wire [63:0] trim;
    wire [7:0]  fsi;
    wire        pre;
    wire        stb;
    wire        calen;
    wire        ready;
    wire        cal_err;

    dalsine_logic dut (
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

    // clocks, gated so that a check can come before the first edge or after the last
    initial begin
        forever begin
            #2;
            if (clocks_on)
                clk = ~clk;
            else
                clk = 1'b0;
        end
    end

    initial begin
        #3.141;
        forever begin
            clk_cal = clocks_on;
            #10.033 clk_cal = 1'b0;
            #10.033;
        end
    end

    // unknown output bits
    int checks = 0;
    int unknowns = 0;

    function automatic string bit_name(input int position);
        if (position >= 133) return $sformatf("a[%0d]", position - 133);
        if (position >= 117) return $sformatf("m[%0d]", position - 117);
        if (position >= 101) return $sformatf("l[%0d]", position - 101);
        if (position >= 85)  return $sformatf("calsel[%0d]", position - 85);
        if (position >= 77)  return $sformatf("repsel[%0d]", position - 77);
        if (position >= 13)  return $sformatf("trim[%0d]", position - 13);
        if (position >= 5)   return $sformatf("fsi[%0d]", position - 5);
        if (position == 4)   return "pre";
        if (position == 3)   return "stb";
        if (position == 2)   return "calen";
        if (position == 1)   return "ready";
        return "cal_err";
    endfunction

    task automatic check_outputs(input string point);
        logic [OUTPUT_BITS-1:0] outputs;

        outputs = {a, m, l, calsel, repsel, trim, fsi, pre, stb, calen, ready, cal_err};
        checks++;
        for (int position = 0; position < OUTPUT_BITS; position++) begin
            if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1) begin
                unknowns++;
                $display("unknown: %s: %s is %b", point, bit_name(position), outputs[position]);
            end
        end
    endtask

    task automatic check_edges(input string point, input int count);
        for (int edge_number = 0; edge_number < count; edge_number++) begin
            @(negedge clk_cal);
            #0.501;
            check_outputs($sformatf("%s, CKC edge %0d", point, edge_number));
        end
    endtask

    initial begin
        // RST_N starts unknown and falls at time 0, the edge that the asynchronous resets need
        rst_n = 1'b0;

        // before any clock edge
        #1;
        check_outputs("reset from time 0, no clock edge yet");
        #50;
        check_outputs("reset held, no clock edge yet");

        // clocks running in reset
        clocks_on = 1'b1;
        check_edges("reset held, clocks running", 4);

        // release, then reset in the search with the clocks running
        rst_n = 1'b1;
        check_edges("after the release", 40);
        @(negedge clk_cal);
        #1.001 rst_n = 1'b0;
        #0.3;
        check_outputs("reset in the search, before the next edge");
        check_edges("reset in the search, clocks running", 3);

        // release, then stop the clocks and reset without them
        rst_n = 1'b1;
        check_edges("after the second release", 40);
        clocks_on = 1'b0;
        #40;
        rst_n = 1'b0;
        #1;
        check_outputs("reset with the clocks stopped");
        #100;
        check_outputs("reset held with the clocks stopped");

        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
