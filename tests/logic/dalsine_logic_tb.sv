`timescale 1ns/1ps

module dalsine_logic_tb;

    localparam real PI          = 3.141592653589793;
    localparam real FULL_SCALE  = 4e-3;
    localparam real TRIM_STEP   = 0.01;
    localparam real CMP_OFFSET  = 40e-9;

    localparam int  LAST_EDGE   = 199;
    localparam int  STATE_BITS  = 101;
    localparam int  DECODE_EDGE = 3;
    localparam int  TIMEOUT_NS  = 100_000;

    localparam logic [63:0] TRIM_RESET = 64'h8888_8888_8888_8888;
    localparam logic [63:0] CELL_ORDER = 64'h0f1e_2d3c_4b5a_6978;
    localparam logic [7:0]  FSI_CAL    = 8'd160;

    logic       clk = 1'b0;
    logic       clk_cal = 1'b0;
    logic       rst_n;
    logic       cal_en = 1'b1;
    logic [7:0] word = 8'd0;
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

    // CKC rises on odd picoseconds and CKD on whole nanoseconds, so no two rising edges coincide
    // and the order of zero-delay events never decides a crossing
    always #2 clk = ~clk;

    initial begin
        #3.141;
        forever begin
            clk_cal = 1'b1;
            #10.033 clk_cal = 1'b0;
            #10.033;
        end
    end

    // behavioural cells, replica and comparator
    real cell_error [16];

    function automatic real design_step(input int index);
        return FULL_SCALE * ($cos(index * PI / 16) - $cos((index + 1) * PI / 16)) / 2;
    endfunction

    function automatic real cell_current(input int index, input int code);
        return design_step(index) * (1.0 + cell_error[index] + TRIM_STEP * (code - 8));
    endfunction

    function automatic real branch_current(input int branch);
        return design_step(branch) * (1.0 + TRIM_STEP / 2);
    endfunction

    function automatic logic decision(input int index, input int code, input int branch);
        return cell_current(index, code) - branch_current(branch) > CMP_OFFSET;
    endfunction

    function automatic int selected(input logic [15:0] select);
        int index = -1;
        for (int i = 0; i < 16; i++) begin
            if (select[i] !== 1'b0 && select[i] !== 1'b1)
                return -1;
            if (select[i])
                index = (index < 0) ? i : 16;
        end
        return (index < 16) ? index : -1;
    endfunction

    // pre and stb are captured while CKC is low, so a strobe captured at one falling edge
    // latches the decision at the next, and the logic reads it at the rising edge after that
    logic                    strobe_armed = 1'b0;
    logic [87:0]             window;
    int                      window_faults = 0;
    int                      selection_faults = 0;
    int                      strobes = 0;

    always @(negedge clk_cal) begin
        int         index;
        int         branch;
        logic [3:0] code;

        if (strobe_armed && rst_n === 1'b1) begin
            strobes++;
            if ({calsel, repsel, trim} !== window)
                window_faults++;
            index = selected(calsel);
            branch = selected({8'd0, repsel});
            code = (index < 0) ? 4'bx : trim[4*index +: 4];
            if (index < 0 || branch < 0 || $isunknown(code)) begin
                selection_faults++;
                cmp <= 1'bx;
            end else begin
                cmp <= decision(index, code, branch);
            end
        end
        strobe_armed <= stb;
        window <= {calsel, repsel, trim};
    end

    // search expected from the same currents
    logic [3:0] expected_code [16];
    logic [3:0] expected_trial [64];

    function automatic int cell_at(input int position);
        return CELL_ORDER[60 - 4*position +: 4];
    endfunction

    task automatic expect_search;
        for (int index = 0; index < 16; index++) begin
            int branch;
            int code;
            int trial;

            branch = (index < 8) ? index : 15 - index;
            code = 0;
            for (int step = 0; step < 4; step++) begin
                trial = code | (8 >> step);
                expected_trial[4*index + step] = trial;
                if (!decision(index, trial, branch))
                    code = trial;
            end
            expected_code[index] = code;
        end
    endtask

    // outputs of the search after an edge
    function automatic logic [STATE_BITS-1:0] state_now();
        return {calsel, repsel, trim, fsi, pre, stb, calen, ready, cal_err};
    endfunction

    function automatic logic [STATE_BITS-1:0] expected_state(input int edge_number, input logic enabled);
        logic [15:0] cells = 16'd0;
        logic [7:0]  branches = 8'd1;
        logic [63:0] codes = TRIM_RESET;
        logic [7:0]  full_scale = FSI_CAL;
        logic        precharge = 1'b1;
        logic        strobe = 1'b0;
        logic        calmode = 1'b1;
        logic        done = 1'b0;
        logic        error = 1'b0;
        int          fs_edge = enabled ? 162 : 2;
        int          ready_edge = enabled ? 170 : 10;

        if (enabled) begin
            for (int position = 0; position < 16; position++) begin
                int index;
                int cycle;

                index = cell_at(position);
                cycle = edge_number - (18 + 9*position);
                if (cycle >= 9) begin
                    codes[4*index +: 4] = expected_code[index];
                    if (expected_code[index] == 0 || expected_code[index] == 15)
                        error = 1'b1;
                end else if (cycle >= 1) begin
                    codes[4*index +: 4] = expected_trial[4*index + (cycle - 1) / 2];
                end
                if (cycle >= 0 && cycle < 9) begin
                    cells = 16'd1 << index;
                    branches = 8'd1 << (position / 2);
                    precharge = (cycle % 2 == 0);
                    strobe = (cycle % 2 == 1);
                end
            end
        end
        if (edge_number >= fs_edge) begin
            full_scale = fs;
            calmode = 1'b0;
        end
        if (edge_number >= ready_edge) begin
            done = 1'b1;
            branches = 8'd0;
        end
        return {cells, branches, codes, full_scale, precharge, strobe, calmode, done, error};
    endfunction

    function automatic logic [47:0] decoded(input logic [7:0] value);
        int segment = value[7:4];
        int fraction = value[3:0];
        logic [15:0] above = (32'd1 << segment) - 1;
        logic [15:0] middle = 32'd1 << segment;
        logic [15:0] units = (32'd1 << fraction) - 1;
        return {above, middle, units};
    endfunction

    // CKC edges, numbered from the first after RST_N rises
    int edge_count = -1;
    logic [STATE_BITS-1:0] observed [LAST_EDGE + 1];

    always @(posedge clk_cal or negedge rst_n) begin
        if (!rst_n)
            edge_count <= -1;
        else
            edge_count <= edge_count + 1;
    end

    always @(negedge clk_cal) begin
        if (rst_n === 1'b1 && edge_count >= 0 && edge_count <= LAST_EDGE)
            observed[edge_count] = state_now();
    end

    // decode monitor, CKD edges counted from READY
    int          decode_edges = 0;
    logic [7:0]  word_at_edge;
    logic        random_words = 1'b1;
    logic [15:0] lfsr = 16'hace1;
    int          ignored_cycles = 0;
    int          ignored_faults = 0;
    int          decoded_cycles = 0;
    int          decoded_faults = 0;
    logic [47:0] first_decoded;
    logic [7:0]  first_word;
    logic        first_seen = 1'b0;

    always @(posedge clk) begin
        decode_edges <= ready ? decode_edges + 1 : 0;
        word_at_edge <= word;
    end

    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            if (decode_edges < DECODE_EDGE) begin
                ignored_cycles++;
                if ({a, m, l} !== 48'd0)
                    ignored_faults++;
            end else begin
                decoded_cycles++;
                if ({a, m, l} !== decoded(word_at_edge))
                    decoded_faults++;
                if (decode_edges == DECODE_EDGE && !first_seen) begin
                    first_seen = 1'b1;
                    first_decoded = {a, m, l};
                    first_word = word_at_edge;
                end
            end
        end
        if (random_words) begin
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            word = lfsr[7:0];
        end
    end

    // checks
    int    checks = 0;
    int    failures = 0;
    string scenario = "";
    int    spot_edges [$];

    task automatic check(input string name, input logic pass, input string detail);
        checks++;
        if (pass !== 1'b1) begin
            failures++;
            $display("fail: %s: %s: %s", scenario, name, detail);
        end
    endtask

    task automatic check_count(input string name, input int seen, input int wanted);
        check(name, seen == wanted, $sformatf("%0d, expected %0d", seen, wanted));
    endtask

    function automatic string differences(input logic [STATE_BITS-1:0] seen,
                                          input logic [STATE_BITS-1:0] wanted);
        string text = "";

        if (seen[100:85] !== wanted[100:85])
            text = {text, $sformatf(" calsel %h (%h)", seen[100:85], wanted[100:85])};
        if (seen[84:77] !== wanted[84:77])
            text = {text, $sformatf(" repsel %h (%h)", seen[84:77], wanted[84:77])};
        if (seen[76:13] !== wanted[76:13])
            text = {text, $sformatf(" trim %h (%h)", seen[76:13], wanted[76:13])};
        if (seen[12:5] !== wanted[12:5])
            text = {text, $sformatf(" fsi %0d (%0d)", seen[12:5], wanted[12:5])};
        if (seen[4:0] !== wanted[4:0])
            text = {text, $sformatf(" pre stb calen ready cal_err %b (%b)", seen[4:0], wanted[4:0])};
        return text;
    endfunction

    task automatic check_state(input string name, input logic [STATE_BITS-1:0] seen,
                               input logic [STATE_BITS-1:0] wanted);
        check(name, seen === wanted, {"seen (expected)", differences(seen, wanted)});
    endtask

    task automatic check_reset_values(input string name);
        check_state({name, ", search outputs"}, state_now(),
                    {16'd0, 8'd1, TRIM_RESET, FSI_CAL, 1'b1, 1'b0, 1'b1, 1'b0, 1'b0});
        check({name, ", decode outputs"}, {a, m, l} === 48'd0, $sformatf("a m l %h", {a, m, l}));
    endtask

    // stimulus
    task automatic nominal_errors;
        cell_error[0]  =  0.012;
        cell_error[1]  = -0.024;
        cell_error[2]  =  0.007;
        cell_error[3]  = -0.003;
        cell_error[4]  =  0.029;
        cell_error[5]  = -0.016;
        cell_error[6]  =  0.002;
        cell_error[7]  = -0.038;
        cell_error[8]  =  0.019;
        cell_error[9]  = -0.009;
        cell_error[10] =  0.033;
        cell_error[11] = -0.011;
        cell_error[12] =  0.004;
        cell_error[13] = -0.027;
        cell_error[14] =  0.015;
        cell_error[15] = -0.006;
    endtask

    task automatic assert_reset;
        @(negedge clk_cal);
        #1.001 rst_n = 1'b0;
    endtask

    task automatic start(input string name);
        scenario = name;
        for (int e = 0; e <= LAST_EDGE; e++)
            observed[e] = 'x;
        ignored_cycles = 0;
        ignored_faults = 0;
        decoded_cycles = 0;
        decoded_faults = 0;
        first_seen = 1'b0;
        window_faults = 0;
        selection_faults = 0;
        strobes = 0;
        random_words = 1'b1;
        repeat (4) @(posedge clk_cal);
        #1 rst_n = 1'b1;
    endtask

    task automatic run_to(input int edge_number);
        wait (edge_count >= edge_number);
        @(negedge clk_cal);
        #0.501;
    endtask

    function automatic int first_edge_ready();
        for (int e = 0; e <= LAST_EDGE; e++)
            if (observed[e][1] === 1'b1)
                return e;
        return -1;
    endfunction

    function automatic int first_edge_fs();
        for (int e = 0; e <= LAST_EDGE; e++)
            if (observed[e][12:5] === fs)
                return e;
        return -1;
    endfunction

    task automatic check_sequence(input logic enabled, input int last);
        int    wrong = 0;
        int    first = -1;
        string detail = "";

        foreach (spot_edges[i])
            check_state($sformatf("outputs at edge %0d", spot_edges[i]), observed[spot_edges[i]],
                        expected_state(spot_edges[i], enabled));
        for (int e = 0; e <= last; e++) begin
            if (observed[e] !== expected_state(e, enabled)) begin
                wrong++;
                if (first < 0)
                    first = e;
            end
        end
        if (first >= 0)
            detail = {$sformatf("%0d edges wrong, the first %0d, seen (expected)", wrong, first),
                      differences(observed[first], expected_state(first, enabled))};
        check("outputs at every edge", wrong == 0, detail);
    endtask

    task automatic check_search(input logic enabled);
        logic [63:0] wanted = TRIM_RESET;
        int          ready_edge = enabled ? 170 : 10;

        if (enabled)
            for (int index = 0; index < 16; index++)
                wanted[4*index +: 4] = expected_code[index];
        check("trim codes", trim === wanted, $sformatf("%h, expected %h", trim, wanted));
        check_count("READY edge", first_edge_ready(), ready_edge);
        check_count("FS handed back 8 cycles before READY", first_edge_fs(), ready_edge - 8);
        check_count("comparator strobes", strobes, enabled ? 64 : 0);
        check_count("strobes without one cell, one branch and a known trim", selection_faults, 0);
        check_count("strobes with CAL changed in the integration", window_faults, 0);
    endtask

    task automatic check_decode_monitor;
        check("WORD ignored before READY", ignored_cycles > 0 && ignored_faults == 0,
              $sformatf("%0d of %0d CKD cycles with A, M or L set", ignored_faults, ignored_cycles));
        check("decode while ready", decoded_cycles > 0 && decoded_faults == 0,
              $sformatf("%0d of %0d CKD cycles wrong", decoded_faults, decoded_cycles));
        check("first word decoded at the third CKD edge after READY",
              first_seen && first_decoded === decoded(first_word),
              $sformatf("a m l %h for word %h", first_decoded, first_word));
    endtask

    task automatic sweep_words;
        @(posedge clk);
        random_words = 1'b0;
        @(negedge clk);
        word = 8'd0;
        for (int value = 0; value < 256; value++) begin
            @(negedge clk);
            check($sformatf("decode of WORD %02h", value), {a, m, l} === decoded(value),
                  $sformatf("a m l %h, expected %h", {a, m, l}, decoded(value)));
            if (value < 255)
                word = value + 1;
        end
        random_words = 1'b1;
    endtask

    initial begin
        #TIMEOUT_NS;
        $display("timeout: the testbench did not finish in %0d ns", TIMEOUT_NS);
        $fatal(1);
    end

    initial begin
        rst_n = 1'b0;
        nominal_errors();

        // testbench model against hand-worked codes and a hand-worked word
        scenario = "model";
        expect_search();
        check_count("code of cell 6, 0.2% high", expected_code[6], 8);
        check_count("code of cell 7, 3.8% low", expected_code[7], 12);
        cell_error[9] = 0.05;
        expect_search();
        check_count("code of cell 9, 5% high", expected_code[9], 3);
        cell_error[9] = 0.11;
        expect_search();
        check_count("code of cell 9, 11% high", expected_code[9], 0);
        check("decode of WORD 35", decoded(8'h35) === {16'h0007, 16'h0008, 16'h001f},
              $sformatf("a m l %h", decoded(8'h35)));
        nominal_errors();

        repeat (3) @(posedge clk_cal);
        #1.001;
        scenario = "reset from time 0";
        check_reset_values("reset values");

        // full search, then every word
        fs = 8'd255;
        expect_search();
        start("search");
        run_to(LAST_EDGE);
        spot_edges = '{0, 1, 2, 17, 18, 19, 20, 21, 22, 26, 27, 28, 35, 36, 90, 161, 162,
                      163, 169, 170, 171, LAST_EDGE};
        check_sequence(1'b1, LAST_EDGE);
        check_search(1'b1);
        check("CAL_ERR low", cal_err === 1'b0, $sformatf("%b", cal_err));
        sweep_words();
        check_decode_monitor();

        // DR9, one cell 11% high and one 5% high
        assert_reset();
        cell_error[9] = 0.11;
        expect_search();
        start("cell 9 11% high");
        run_to(LAST_EDGE);
        spot_edges = '{99, 107, 170};
        check_sequence(1'b1, LAST_EDGE);
        check_search(1'b1);
        check("CAL_ERR", cal_err === 1'b1, $sformatf("%b", cal_err));

        assert_reset();
        cell_error[9] = 0.05;
        expect_search();
        start("cell 9 5% high");
        run_to(LAST_EDGE);
        spot_edges = '{99, 107, 170};
        check_sequence(1'b1, LAST_EDGE);
        check_search(1'b1);
        check("CAL_ERR low", cal_err === 1'b0, $sformatf("%b", cal_err));

        // reset while the search runs, with CAL_ERR already set by cell 0
        assert_reset();
        nominal_errors();
        cell_error[0] = 0.11;
        expect_search();
        start("reset in the search");
        run_to(60);
        spot_edges = '{27, 60};
        check_sequence(1'b1, 60);
        check("CAL_ERR set before the reset", cal_err === 1'b1, $sformatf("%b", cal_err));
        rst_n = 1'b0;
        #0.3;
        check_reset_values("reset values at once");
        repeat (3) @(posedge clk_cal);
        #1.001;
        check_reset_values("reset values with the clocks running");
        nominal_errors();
        expect_search();
        start("search after the reset");
        run_to(LAST_EDGE);
        spot_edges = '{0, 18, 27, 170};
        check_sequence(1'b1, LAST_EDGE);
        check_search(1'b1);
        check("CAL_ERR low", cal_err === 1'b0, $sformatf("%b", cal_err));
        check_decode_monitor();

        // search skipped
        assert_reset();
        cal_en = 1'b0;
        fs = 8'd93;
        start("CAL_EN low");
        run_to(LAST_EDGE);
        spot_edges = '{0, 1, 2, 9, 10, 11};
        check_sequence(1'b0, LAST_EDGE);
        check_search(1'b0);
        check("trims at code 8", trim === TRIM_RESET, $sformatf("%h", trim));
        check("CAL_ERR low", cal_err === 1'b0, $sformatf("%b", cal_err));
        check_decode_monitor();

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
