`timescale 1ns/1ps

module dalsine_search (
    input  logic        clk_cal,
    input  logic        rst_n,
    input  logic        cal_en,
    input  logic        cmp,
    input  logic [7:0]  fs,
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

    localparam logic [7:0] FSI_CAL      = 8'd160;
    localparam logic [3:0] CODE_CENTRE  = 4'd8;
    localparam logic [3:0] SETTLE_LAST  = 4'd15;
    localparam logic [3:0] CELL_LAST    = 4'd8;
    localparam logic [3:0] RESTORE_LAST = 4'd7;

    typedef enum logic [2:0] {
        START,
        SETTLE,
        SEARCH,
        RESTORE,
        DONE
    } phase_t;

    phase_t     phase;
    logic [3:0] count;
    logic [3:0] order;
    logic [3:0] code [16];

    logic [3:0] cell_index;
    logic [3:0] next_order;
    logic [3:0] next_index;
    logic [3:0] final_code;

    // cells go 0, 15, 1, 14 ... 7, 8 so that each branch serves two in a row
    function automatic logic [3:0] cell_of(input logic [3:0] position);
        return position[0] ? 4'd15 - {1'b0, position[3:1]} : {1'b0, position[3:1]};
    endfunction

    function automatic logic [15:0] cell_select(input logic [3:0] index);
        return 16'd1 << index;
    endfunction

    function automatic logic [7:0] branch_select(input logic [2:0] branch);
        return 8'd1 << branch;
    endfunction

    assign cell_index = cell_of(order);
    assign next_order = order + 4'd1;
    assign next_index = cell_of(next_order);
    assign final_code = {code[cell_index][3:1], ~cmp};

    always_comb begin
        for (int i = 0; i < 16; i++)
            trim[4*i +: 4] = code[i];
    end

    always_ff @(posedge clk_cal or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= START;
            count   <= '0;
            order   <= '0;
            for (int i = 0; i < 16; i++)
                code[i] <= CODE_CENTRE;
            calsel  <= '0;
            repsel  <= 8'd1;
            fsi     <= FSI_CAL;
            pre     <= 1'b1;
            stb     <= 1'b0;
            calen   <= 1'b1;
            ready   <= 1'b0;
            cal_err <= 1'b0;
        end else begin
            case (phase)
                START: begin
                    count <= '0;
                    if (cal_en) begin
                        phase <= SETTLE;
                    end else begin
                        phase <= RESTORE;
                        fsi   <= fs;
                        calen <= 1'b0;
                    end
                end

                SETTLE: begin
                    if (count == SETTLE_LAST) begin
                        phase  <= SEARCH;
                        count  <= '0;
                        calsel <= cell_select(cell_index);
                        repsel <= branch_select(order[3:1]);
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                SEARCH: begin
                    // trial bit set at the odd cycle, decision read two cycles later
                    case (count)
                        4'd0: code[cell_index] <= 4'b1000;
                        4'd2: code[cell_index] <= {~cmp, 3'b100};
                        4'd4: code[cell_index] <= {code[cell_index][3], ~cmp, 2'b10};
                        4'd6: code[cell_index] <= {code[cell_index][3:2], ~cmp, 1'b1};
                        4'd8: code[cell_index] <= final_code;
                        default: ;
                    endcase

                    if (count == CELL_LAST) begin
                        if (final_code == 4'd0 || final_code == 4'd15)
                            cal_err <= 1'b1;
                        count <= '0;
                        pre   <= 1'b1;
                        stb   <= 1'b0;
                        // the replica goes off with the fs restore, so the kick its sources give
                        // VBN has the 8 restore cycles to settle before READY
                        if (order == 4'd15) begin
                            phase  <= RESTORE;
                            calsel <= '0;
                            repsel <= 8'd1;
                            fsi    <= fs;
                            calen  <= 1'b0;
                        end else begin
                            order  <= next_order;
                            calsel <= cell_select(next_index);
                            repsel <= branch_select(next_order[3:1]);
                        end
                    end else begin
                        count <= count + 4'd1;
                        pre   <= count[0];
                        stb   <= ~count[0];
                    end
                end

                RESTORE: begin
                    fsi <= fs;
                    if (count == RESTORE_LAST) begin
                        phase  <= DONE;
                        repsel <= '0;
                        ready  <= 1'b1;
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                default: begin
                    fsi <= fs;
                end
            endcase
        end
    end

endmodule
