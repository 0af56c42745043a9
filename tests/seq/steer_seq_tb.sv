`timescale 1ns/1ps

module steer_seq_tb;

    localparam int SPARE = 16;
    localparam int CELLS = 17;
    localparam int REFRESH = 17 * 16;
    localparam real PERIOD = 2.5;
    localparam int SEED = 1;
    localparam int RESETS = 60;
    localparam int FINAL_REFRESHES = 4;
    localparam int REPORTED = 20;

    logic        clk;
    logic        rst_n;
    logic [15:0] therm;
    logic [16:0] sel, off, calen, samp;
    logic        preset, precal;

    steer_seq dut (.*);

    // drivers of the cells, which latch SEL and OFF on every edge
    logic [16:0] driver_sel, driver_off;
    bit          drivers_known;

    // reference model
    int          slot;
    int          edge_number;
    int          released;
    logic [15:0] sampled;
    logic [15:0] code_now, code_before;
    bit          direct_before;

    // rules
    typedef enum int {
        MODEL_SEL, MODEL_OFF, MODEL_CALEN, MODEL_SAMP, MODEL_PRESET, MODEL_PRECAL,
        CAL_COUNT, CURRENT_PATH, PRESET_CAL, SAMP_BEFORE_PRESET, PRECAL_BEFORE_SAMP,
        CARRIED_COUNT, RESET_PATH, RULES
    } rule_t;

    string       rule_name [RULES] = '{
        "model_sel", "model_off", "model_calen", "model_samp", "model_preset", "model_precal",
        "cal_count", "current_path", "preset_cal", "samp_before_preset", "precal_before_samp",
        "carried_count", "reset_path"
    };
    int          checked [RULES];
    int          failed [RULES];
    int          failures;

    logic [16:0] last_calen, last_samp;
    logic        last_preset;
    bit          precal_seen;
    int          seed;
    int          cycle;
    int          resets_done;

    function automatic logic [15:0] thermometer(int count);
        return count >= 16 ? 16'hffff : (16'h1 << count) - 16'h1;
    endfunction

    // counted by hand, because Icarus 13 gives wrong answers for $countones and $isunknown of
    // an expression such as a & ~b
    function automatic bit unknown(logic [16:0] bits);
        return (^bits) === 1'bx;
    endfunction

    function automatic int ones(logic [16:0] bits);
        int count = 0;
        for (int index = 0; index < 17; index++)
            count += bits[index] === 1'b1;
        return count;
    endfunction

    function automatic int next_cell(int target);
        return (target + 1) % CELLS;
    endfunction

    function automatic int previous_cell(int target);
        return (target + CELLS - 1) % CELLS;
    endfunction

    function automatic logic [16:0] one_hot(int target);
        return 17'h1 << target;
    endfunction

    function automatic bit held();
        return rst_n !== 1'b1 || released < 3;
    endfunction

    // the cell that the drivers hold off from the next edge, so OFF and SEL lead it by one edge
    function automatic int leaving_cell();
        return edge_number == 15 ? next_cell(slot) : slot;
    endfunction

    function automatic logic [16:0] expected_sel();
        int          carried;
        logic [16:0] bits;
        if (held())
            return {1'b0, therm};
        carried = leaving_cell();
        bits = {1'b0, sampled};
        if (carried != SPARE) begin
            bits[SPARE] = sampled[carried];
            bits[carried] = 1'b0;
        end
        return bits;
    endfunction

    function automatic logic [16:0] expected_off();
        return held() ? one_hot(SPARE) : one_hot(leaving_cell());
    endfunction

    // make on edge 15 of the slot before, break on edge 1
    function automatic logic [16:0] expected_calen();
        if (held())
            return one_hot(SPARE);
        if (edge_number == 15)
            return one_hot(slot) | one_hot(next_cell(slot));
        if (edge_number == 0)
            return one_hot(slot) | one_hot(previous_cell(slot));
        return one_hot(slot);
    endfunction

    function automatic logic [16:0] expected_samp();
        if (held())
            return one_hot(SPARE);
        return edge_number >= 3 && edge_number <= 12 ? one_hot(slot) : '0;
    endfunction

    function automatic logic expected_preset();
        return !held() && edge_number == 14;
    endfunction

    function automatic logic expected_precal();
        return !held() && edge_number == 2;
    endfunction

    function automatic bit between_make_and_break();
        return !held() && (edge_number == 15 || edge_number == 0);
    endfunction

    // model step on a rising edge; under the synchroniser the first edges with RST_N high are
    // edges 1 and 2 of slot 16 and keep the reset state, and edge 3 leaves it
    task automatic model_edge();
        sampled = therm;
        if (rst_n !== 1'b1)
            released = 0;
        else if (released < 3) begin
            released++;
            slot = SPARE;
            edge_number = released;
        end else begin
            edge_number = (edge_number + 1) % 16;
            if (edge_number == 0)
                slot = next_cell(slot);
        end
    endtask

    // a current path lost at an asynchronous assertion lasts only until the drivers' next edge;
    // it is counted apart from the failures
    task automatic judge(rule_t rule, bit pass, string detail);
        checked[rule]++;
        if (!pass) begin
            failed[rule]++;
            if (rule != RESET_PATH)
                failures++;
            if (failures <= REPORTED)
                $display("FAIL %s at %0.3f ns, slot %0d edge %0d, released %0d: %s",
                         rule_name[rule], $realtime, slot, edge_number, released, detail);
        end
    endtask

    task automatic compare_model();
        judge(MODEL_SEL, sel === expected_sel(), $sformatf("sel %h, model %h", sel, expected_sel()));
        judge(MODEL_OFF, off === expected_off(), $sformatf("off %h, model %h", off, expected_off()));
        judge(MODEL_CALEN, calen === expected_calen(),
              $sformatf("calen %h, model %h", calen, expected_calen()));
        judge(MODEL_SAMP, samp === expected_samp(),
              $sformatf("samp %h, model %h", samp, expected_samp()));
        judge(MODEL_PRESET, preset === expected_preset(), $sformatf("preset %b", preset));
        judge(MODEL_PRECAL, precal === expected_precal(), $sformatf("precal %b", precal));
    endtask

    // rules that hold at any instant, with the drivers as latched on the last edge
    task automatic check_state(bit asserted = 0);
        int   on_cal;
        int   target;
        logic pre_set;
        on_cal = ones(calen);
        judge(CAL_COUNT, !unknown(calen) && on_cal >= 1
                         && on_cal <= (between_make_and_break() ? 2 : 1),
              $sformatf("calen %h", calen));

        if (drivers_known)
            judge(asserted ? RESET_PATH : CURRENT_PATH,
                  !unknown(calen) && (driver_off & ~calen) == '0,
                  $sformatf("driver off %h, calen %h", driver_off, calen));

        pre_set = preset | precal;
        if (pre_set !== 1'b0) begin
            target = held() ? SPARE : slot;
            judge(PRESET_CAL, pre_set === 1'b1 && calen === one_hot(target) && samp === '0
                              && (!drivers_known || driver_off[target] === 1'b1),
                  $sformatf("preset %b precal %b, calen %h, samp %h, driver off %h",
                            preset, precal, calen, samp, driver_off));
        end

        if (calen !== last_calen)
            precal_seen = 0;
        if (precal === 1'b1)
            precal_seen = 1;
    endtask

    // rules on what changed at this edge
    task automatic check_edge();
        logic [16:0] closing;
        int          carried;
        int          code;
        if (preset === 1'b1 && last_preset !== 1'b1)
            judge(SAMP_BEFORE_PRESET, last_samp === '0 && samp === '0,
                  $sformatf("samp %h on the edge before, %h on this one", last_samp, samp));

        closing = samp & ~last_samp;
        if (closing != '0)
            judge(PRECAL_BEFORE_SAMP, precal === 1'b0 && precal_seen,
                  $sformatf("samp closes %h, precal %b, precal since the last make or break %b",
                            closing, precal, precal_seen));

        if (drivers_known) begin
            carried = ones(driver_sel & ~driver_off);
            code = ones({1'b0, direct_before ? code_now : code_before});
            judge(CARRIED_COUNT, !unknown(driver_sel & ~driver_off) && carried == code,
                  $sformatf("drivers carry %h with %h off, code %0d", driver_sel, driver_off, code));
        end
    endtask

    task automatic remember();
        last_calen = calen;
        last_samp = samp;
        last_preset = preset;
    endtask

    task automatic at_edge();
        direct_before = held();
        code_before = code_now;
        code_now = therm;
        driver_sel = sel;
        driver_off = off;
        model_edge();
        clk = 1'b1;
        drivers_known = 1;
        #0.1;
        compare_model();
        check_state();
        check_edge();
        remember();
    endtask

    task automatic at_reset(logic level);
        bit asserted;
        asserted = rst_n === 1'b1 && level === 1'b0;
        rst_n = level;
        if (!level)
            released = 0;
        #0.001;
        compare_model();
        check_state(asserted);
        remember();
    endtask

    // SEL follows THERM under reset, so it is compared again just before the next edge
    task automatic end_cycle(realtime start);
        #(start + PERIOD - 0.1 - $realtime);
        compare_model();
        #0.1;
        cycle++;
    endtask

    // one cycle from its rising edge, with a new code and maybe a reset change at a random instant
    task automatic run_cycle(int change);
        realtime start;
        start = $realtime;
        at_edge();
        #0.2 therm = thermometer($unsigned($random(seed)) % 17);
        if (change >= 0) begin
            #(0.1 * (1 + $unsigned($random(seed)) % 18));
            at_reset(change[0]);
        end
        end_cycle(start);
    endtask

    task automatic run_cycles(int count);
        repeat (count)
            run_cycle(-1);
    endtask

    always @(posedge clk)
        #(PERIOD / 2) clk = 1'b0;

    initial begin
        int length;
        seed = SEED;
        failures = 0;
        foreach (failed[rule]) begin
            failed[rule] = 0;
            checked[rule] = 0;
        end
        clk = 1'b0;
        rst_n = 1'bx;
        therm = thermometer(5);
        code_now = therm;
        code_before = therm;
        released = 0;
        slot = SPARE;
        edge_number = 2;
        drivers_known = 0;
        precal_seen = 0;
        remember();

        // power-up, reset asserted before the first edge
        #0;
        #0 at_reset(1'b0);
        #0.5 compare_model();
        check_state();
        #(PERIOD - 0.501);
        run_cycles(2 + $unsigned($random(seed)) % 8);
        run_cycle(1);

        // resets at random cycles, some released within a cycle or re-asserted under the synchroniser
        for (resets_done = 0; resets_done < RESETS; resets_done++) begin
            length = $unsigned($random(seed)) % 4 == 0 ? 1 + $unsigned($random(seed)) % 3
                                                        : 1 + $unsigned($random(seed)) % 600;
            run_cycles(length);
            run_cycle(0);
            length = $unsigned($random(seed)) % 4 == 0 ? 0 : $unsigned($random(seed)) % 40;
            if (length == 0) begin
                // assertion and release between two edges
                realtime start;
                start = $realtime;
                at_edge();
                #0.3 at_reset(1'b0);
                #0.3 at_reset(1'b1);
                end_cycle(start);
            end else begin
                run_cycles(length);
                run_cycle(1);
            end
        end

        run_cycles(FINAL_REFRESHES * REFRESH);

        foreach (failed[rule])
            $display("RULE %s checked %0d failed %0d", rule_name[rule], checked[rule], failed[rule]);
        $display("CYCLES %0d RESETS %0d", cycle, resets_done + 1);
        $display("FAILURES %0d", failures);
        $finish;
    end

endmodule
