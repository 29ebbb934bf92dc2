`timescale 1ns / 1ps

module tail_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       above,
    input  logic       tail_sel,
    input  logic [4:0] tail_set,
    output logic [4:0] tail,
    output logic       done
);

    localparam logic [2:0] SETTLE_LAST = 3'd4;

    logic       start_meta, start_seen, start_armed;
    logic       busy;
    logic [4:0] code, trial;
    logic [2:0] settle;

    // start synchroniser, two stages before the edge detector
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_meta  <= 1'b0;
            start_seen  <= 1'b0;
            start_armed <= 1'b0;
        end else begin
            start_meta  <= start;
            start_seen  <= start_meta;
            start_armed <= start_seen;
        end
    end

    // successive approximation, MSB first
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy   <= 1'b0;
            done   <= 1'b0;
            code   <= 5'd0;
            trial  <= 5'd0;
            settle <= 3'd0;
        end else if (start_seen && !start_armed) begin
            busy   <= 1'b1;
            done   <= 1'b0;
            code   <= 5'b10000;
            trial  <= 5'b10000;
            settle <= 3'd0;
        end else if (busy) begin
            if (settle == SETTLE_LAST) begin
                // the comparator decided on the falling edge before this one
                code   <= (above ? code & ~trial : code) | (trial >> 1);
                trial  <= trial >> 1;
                settle <= 3'd0;
                if (trial == 5'b00001) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end else begin
                settle <= settle + 3'd1;
            end
        end
    end

    // stored code drives the DAC with no clock
    assign tail = tail_sel ? tail_set : code;

endmodule
