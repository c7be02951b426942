`timescale 1ns / 1ps
module cal_probe #(
    parameter [1:0] SEARCH = 2'd0,
    parameter [4:0] ROUNDS = 5'd20
) (
    input clk,
    input rst,
    input cmp,
    output reg [7:0] code1,
    output reg [7:0] code2,
    output reg [7:0] code3,
    output reg [1:0] sel,
    output reg done
);

    localparam [1:0] CAL = 2'd0, COARSE = 2'd1, FINE = 2'd2, HALT = 2'd3;
    localparam [7:0] COARSE_STEP = 8'd8;

    reg [1:0] phase;
    reg [4:0] round;
    reg [6:0] step;
    reg [7:0] latched;
    reg [7:0] search;

    // cmp 1 steps down, cmp 0 steps up, both saturating at 0 and 255
    function [7:0] stepped(input [7:0] code, input [7:0] size, input down);
        reg [8:0] sum;
        begin
            sum = {1'b0, code} + {1'b0, size};
            if (down)
                stepped = code < size ? 8'd0 : code - size;
            else
                stepped = sum[8] ? 8'd255 : sum[7:0];
        end
    endfunction

    function [7:0] pick(input [1:0] pair);
        case (pair)
            2'd0: pick = code1;
            2'd1: pick = code2;
            default: pick = code3;
        endcase
    endfunction

    task put(input [1:0] pair, input [7:0] code);
        case (pair)
            2'd0: code1 <= code;
            2'd1: code2 <= code;
            default: code3 <= code;
        endcase
    endtask

    // the latched code goes back on the bus when the search ends
    task finish;
        begin
            phase <= HALT;
            done <= 1'b1;
            put(SEARCH, latched);
        end
    endtask

    // Each edge takes one decision on the state that the previous edge set up, so the
    // bench's clock period is the settle time.
    always @(posedge clk) begin
        if (rst) begin
            code1 <= 8'd128;
            code2 <= 8'd128;
            code3 <= 8'd128;
            sel <= 2'd0;
            done <= 1'b0;
            phase <= CAL;
            round <= 5'd1;
            step <= 7'd64;
            latched <= 8'd0;
            search <= 8'd0;
        end else begin
            case (phase)
                CAL: begin
                    put(sel, stepped(pick(sel), {1'b0, step}, cmp));
                    if (sel != 2'd2) begin
                        sel <= sel + 2'd1;
                    end else if (round != ROUNDS) begin
                        sel <= 2'd0;
                        round <= round + 5'd1;
                        if (step != 7'd1)
                            step <= step >> 1;
                    end else begin
                        // The search starts from code 0 on its pair and the others stay. When
                        // the search's pair took this last decision, its latched code is the
                        // one this edge writes, not the one on the bus.
                        sel <= SEARCH;
                        phase <= COARSE;
                        latched <= SEARCH == sel ? stepped(pick(sel), {1'b0, step}, cmp) : pick(SEARCH);
                        search <= 8'd0;
                        put(SEARCH, 8'd0);
                    end
                end

                COARSE: begin
                    if (cmp ? search == 8'd0 : search == 8'd255)
                        finish;
                    else if (cmp) begin
                        search <= search - 8'd1;
                        put(SEARCH, search - 8'd1);
                        phase <= FINE;
                    end else begin
                        search <= stepped(search, COARSE_STEP, 1'b0);
                        put(SEARCH, stepped(search, COARSE_STEP, 1'b0));
                    end
                end

                FINE: begin
                    if (cmp && search != 8'd0) begin
                        search <= search - 8'd1;
                        put(SEARCH, search - 8'd1);
                    end else
                        finish;
                end

                default: ;
            endcase
        end
    end

endmodule
