`timescale 1ns / 1ps
module cal_probe_tb;

    localparam DECISIONS = 60;
    localparam MAX = 200;

    reg clk = 1'b0;
    reg rst = 1'b1;
    always #5 clk = ~clk;

    // Each pair's comparator reads 1 when its code is above its target: a target of
    // -1 always reads 1 and a target of 255 always reads 0.
    integer target [0:2];
    integer selected;
    reg cmp;

    wire [7:0] code1, code2, code3;
    wire [1:0] sel;
    wire done;
    cal_probe dut (.clk(clk), .rst(rst), .cmp(cmp), .code1(code1), .code2(code2), .code3(code3),
                   .sel(sel), .done(done));

    always @* begin
        selected = sel == 2'd0 ? code1 : sel == 2'd1 ? code2 : code3;
        cmp = selected > target[sel];
    end

    // the same calibration with its search on pair 3, judged against a target of its own
    integer target3;
    integer selected3;
    reg cmp3;
    wire [7:0] last1, last2, last3;
    wire [1:0] last_sel;
    wire last_done;
    cal_probe #(.SEARCH(2'd2)) last (.clk(clk), .rst(rst), .cmp(cmp3), .code1(last1), .code2(last2),
                                     .code3(last3), .sel(last_sel), .done(last_done));

    always @* begin
        selected3 = last_sel == 2'd0 ? last1 : last_sel == 2'd1 ? last2 : last3;
        cmp3 = selected3 > (last_sel == 2'd2 ? target3 : 127);
    end

    // traces: the state before edge k and the codes after it
    integer sel_at [0:MAX];
    integer cmp_at [0:MAX];
    integer code_at [0:MAX][0:2];
    integer done_at [0:MAX];
    integer last_at [0:MAX];
    integer cmp3_at [0:MAX];

    integer cases = 0;
    integer failed = 0;
    integer bad;
    integer k, p, r, want;

    task check(input ok, input [8*60-1:0] name);
        begin
            cases = cases + 1;
            if (!ok) begin
                failed = failed + 1;
                $display("FAIL %0s", name);
            end else
                $display("ok   %0s", name);
        end
    endtask

    task restart;
        begin
            rst = 1'b1;
            @(posedge clk);
            @(posedge clk);
            @(negedge clk);
            rst = 1'b0;
        end
    endtask

    // code_at[0] holds the codes after reset, code_at[k] those after edge k
    task run(input integer edges);
        begin
            code_at[0][0] = code1;
            code_at[0][1] = code2;
            code_at[0][2] = code3;
            for (k = 1; k <= edges; k = k + 1) begin
                sel_at[k] = sel;
                cmp_at[k] = cmp;
                cmp3_at[k] = cmp3;
                @(posedge clk);
                #1;
                code_at[k][0] = code1;
                code_at[k][1] = code2;
                code_at[k][2] = code3;
                done_at[k] = done;
                last_at[k] = last3;
            end
        end
    endtask

    function integer step_of(input integer round);
        step_of = round <= 7 ? 64 >> (round - 1) : 1;
    endfunction

    // the first edge at which done reads 1, or 0
    function integer done_edge(input integer edges);
        integer i;
        begin
            done_edge = 0;
            for (i = edges; i >= 1; i = i - 1)
                if (done_at[i])
                    done_edge = i;
        end
    endfunction

    initial begin
        target3 = 200;

        // reset
        target[0] = 100; target[1] = 150; target[2] = 37;
        restart;
        check(code1 == 128 && code2 == 128 && code3 == 128 && sel == 0 && done == 0,
              "reset gives codes 128, select 0, done 0");

        // select order, step sequence and convergence on unequal targets
        run(MAX);
        bad = 0;
        for (k = 1; k <= DECISIONS; k = k + 1)
            if (sel_at[k] != (k - 1) % 3)
                bad = bad + 1;
        check(bad == 0, "select runs 0 1 2 for 20 rounds");
        bad = 0;
        for (k = 1; k <= DECISIONS; k = k + 1) begin
            r = (k - 1) / 3 + 1;
            p = sel_at[k];
            want = cmp_at[k] ? -step_of(r) : step_of(r);
            if (code_at[k][p] - code_at[k - 1][p] != want)
                bad = bad + 1;
            // edge 60 also starts the search on pair 1
            if ((k < DECISIONS && code_at[k][(p + 1) % 3] != code_at[k - 1][(p + 1) % 3])
                    || code_at[k][(p + 2) % 3] != code_at[k - 1][(p + 2) % 3])
                bad = bad + 1;
        end
        check(bad == 0, "steps 64 32 16 8 4 2 1 then 1, on the selected pair only");
        want = done_edge(MAX);
        check(code_at[want][0] - 100 >= 0 && code_at[want][0] - 100 <= 1
              && code_at[want][1] - 150 >= 0 && code_at[want][1] - 150 <= 1
              && code_at[want][2] - 37 >= 0 && code_at[want][2] - 37 <= 1,
              "codes end at the targets 100 150 37 or one above");

        // Coarse from code 0 in steps of 8 reads 1 first at 104, fine steps down to 100:
        // 14 coarse and 4 fine decisions.
        bad = 0;
        for (k = 1; k <= 14; k = k + 1)
            if (code_at[DECISIONS + k - 1][0] != 8 * (k - 1) || sel_at[DECISIONS + k] != 0)
                bad = bad + 1;
        for (k = 1; k <= 4; k = k + 1)
            if (code_at[DECISIONS + 14 + k - 1][0] != 104 - k)
                bad = bad + 1;
        check(bad == 0, "search on pair 1: coarse 0 8 .. 104, fine 103 .. 100");
        check(done_edge(MAX) == DECISIONS + 18 && done_at[DECISIONS + 17] == 0,
              "done after 60 decisions and 18 search steps");
        check(code_at[DECISIONS + 18][0] == code_at[DECISIONS - 2][0]
              && code_at[DECISIONS + 18][1] == code_at[DECISIONS - 1][1]
              && code_at[DECISIONS + 18][2] == code_at[DECISIONS][2],
              "latched codes back on the bus at done");
        bad = 0;
        for (k = DECISIONS + 18; k <= MAX; k = k + 1)
            if (code_at[k][0] != code_at[DECISIONS + 18][0] || code_at[k][1] != code_at[DECISIONS + 18][1]
                    || code_at[k][2] != code_at[DECISIONS + 18][2] || !done_at[k])
                bad = bad + 1;
        check(bad == 0, "codes and done hold after done");

        // search on pair 3, the pair of the last decision
        restart;
        target3 = 200;
        run(MAX);
        check(last_done && last3 == last_at[DECISIONS - 3] + (cmp3_at[DECISIONS] ? -1 : 1)
              && last3 >= 200 && last3 <= 201 && last1 >= 127 && last1 <= 128,
              "search on pair 3 latches pair 3's last decision");

        // code 255: 192 224 240 248 252 254 255, then one step past stays 255
        target[0] = 255;
        restart;
        run(DECISIONS);
        bad = 0;
        want = 128;
        for (r = 1; r <= 7; r = r + 1) begin
            want = want + step_of(r);
            if (code_at[3 * r - 2][0] != (want > 255 ? 255 : want))
                bad = bad + 1;
        end
        check(bad == 0 && code_at[19][0] == 255, "code rises to 255 in 7 rounds");
        check(code_at[22][0] == 255, "code at 255 plus 1 stays 255");
        bad = 0;
        for (r = 8; r <= 20; r = r + 1)
            if (code_at[3 * r - 2][0] != 255)
                bad = bad + 1;
        check(bad == 0, "code stays 255 for rounds 8 to 20");

        // code 0: 64 32 16 8 4 2 1 0, then one step past stays 0
        target[0] = -1;
        restart;
        run(DECISIONS);
        check(code_at[19][0] == 1 && code_at[22][0] == 0, "code falls to 1 in 7 rounds and 0 in 8");
        check(code_at[25][0] == 0, "code at 0 minus 1 stays 0");
        bad = 0;
        for (r = 9; r <= 20; r = r + 1)
            if (code_at[3 * r - 2][0] != 0)
                bad = bad + 1;
        check(bad == 0, "code stays 0 for rounds 9 to 20");

        // search window edges: no crossing below 255, a crossing below 0
        target[0] = 255;
        restart;
        run(MAX);
        bad = 0;
        for (k = 1; k <= 32; k = k + 1)
            if (code_at[DECISIONS + k - 1][0] != 8 * (k - 1))
                bad = bad + 1;
        check(bad == 0 && code_at[DECISIONS + 32][0] == 255, "coarse 248 plus 8 stops at 255");
        check(done_edge(MAX) == DECISIONS + 33, "search with no crossing ends at 255 after 33 steps");
        check(code_at[DECISIONS + 33][0] == 255, "latched 255 back on the bus");

        target[0] = -1;
        restart;
        run(MAX);
        check(done_edge(MAX) == DECISIONS + 1 && code_at[DECISIONS][0] == 0 && code_at[DECISIONS + 1][0] == 0,
              "search with the crossing below code 0 ends at once");

        // the crossing between codes 0 and 1: coarse 0 8, fine 7 down to 0
        target[0] = 0;
        restart;
        run(MAX);
        check(done_edge(MAX) == DECISIONS + 10 && code_at[DECISIONS + 9][0] == 0,
              "fine search ends on code 0");

        // reset during the calibration restarts it
        target[0] = 100;
        restart;
        run(10);
        rst = 1'b1;
        @(posedge clk);
        #1;
        check(code1 == 128 && code2 == 128 && code3 == 128 && sel == 0 && done == 0,
              "reset mid-run gives codes 128, select 0");
        @(negedge clk);
        rst = 1'b0;
        run(DECISIONS);
        check(code_at[1][0] == 128 + (cmp_at[1] ? -64 : 64) && sel_at[2] == 1, "calibration restarts after reset");

        $display("cases %0d failed %0d", cases, failed);
        $finish;
    end

endmodule
