// harcap sequencer testbench
`timescale 1ns / 1ps

module harcap_seq_tb;

    localparam realtime Period = 50.0;

    // wake-up and tester-mode timing, in counts from the release of power-down
    localparam int BoostEndAt = 3;
    localparam int PrimeFireAt = 3;
    localparam int RstxFallAt = 7;
    localparam int RstFallAt  = 8;
    localparam int InjectAt   = 9;
    localparam int TrackEnd   = InjectAt + 26 - 1;
    localparam int CompareAt  = 29;
    localparam int DoneAt     = 61;

    // Range 1 fires once on C_T alone at count 36, then repeats the range-0 sequence from the
    // injection, 28 counts later, with INJ2 high.
    localparam int FirstStepFireAt = 36;
    localparam int RangeShift      = 28;
    localparam int DoneAtRange1    = DoneAt + RangeShift;

    // rising CLK edges from a rising EN to each event
    localparam int PdEdge    = 3;
    localparam int BoostEdge = PdEdge + BoostEndAt;
    localparam int RstxEdge  = PdEdge + RstxFallAt;
    localparam int RstEdge   = PdEdge + RstFallAt;
    localparam int InjEdge   = PdEdge + InjectAt;
    localparam int DoneEdge  = PdEdge + DoneAt;
    localparam int DoneEdgeRange1 = PdEdge + DoneAtRange1;

    // CSEL of each comparison and the comparator answers of a good part, last comparison first
    localparam logic [7:0] Order = {2'd1, 2'd3, 2'd2, 2'd0};
    localparam logic [3:0] GoodAnswers = 4'b1010;

    logic       CLK = 1'b0;
    logic       RSTN = 1'b0;
    logic       EN = 1'b0;
    logic       TM = 1'b0;
    logic       RANGE = 1'b0;
    logic       CQ;
    logic       PD, BOOST, RST, RSTX, INJ, INJ2, BANK, CTRK, CFIRE, READY, DONE, PASS;
    logic [1:0] CSEL;

    harcap_seq dut (.*);

    harcap_analog_model analog (
        .PD   (PD),
        .RST  (RST),
        .INJ  (INJ),
        .INJ2 (INJ2),
        .BANK (BANK),
        .CTRK (CTRK),
        .CSEL (CSEL),
        .CFIRE(CFIRE),
        .CQ   (CQ)
    );

    int failures = 0;
    int checks = 0;

    task automatic check(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL at %0t ns: %s", $realtime, what);
        end
    endtask

    // clock, which a test can hold low
    logic clock_run = 1'b1;

    always #(Period / 2) if (clock_run) CLK = !CLK;

    // edges since the last change of EN, and the edges at which outputs moved
    int edges = 0;
    realtime en_time;
    int pd_fall_edge, boost_rise_edge, boost_fall_edge, rstx_fall_edge, rst_fall_edge, ready_rise_edge, done_rise_edge;
    realtime done_rise_time;

    always @(posedge CLK) edges++;

    always @(EN) begin
        edges = 0;
        en_time = $realtime;
    end

    always @(negedge PD) pd_fall_edge = edges;
    always @(posedge BOOST) boost_rise_edge = edges;
    always @(negedge BOOST) boost_fall_edge = edges;
    always @(negedge RSTX) rstx_fall_edge = edges;
    always @(negedge RST) rst_fall_edge = edges;
    always @(posedge READY) ready_rise_edge = edges;
    int inj_rises = 0;
    int inj2_rises = 0;

    always @(posedge INJ) inj_rises++;
    always @(posedge INJ2) inj2_rises++;

    always @(posedge DONE) begin
        done_rise_edge = edges;
        done_rise_time = $realtime;
    end

    // gated clock edges and tester activity, cleared by the tests
    int gated_edges = 0;
    logic tester_activity = 1'b0;

    always @(posedge dut.gated_clk) gated_edges++;

    always @(posedge INJ or posedge INJ2 or posedge CTRK or posedge CFIRE or posedge DONE or posedge PASS or CSEL)
        if (RSTN) tester_activity = 1'b1;

    // BANK may move only within the reset or asleep, and INJ2 only in range 1
    int bank_moves_released = 0;
    int inj2_without_bank = 0;

    always @(BANK) if (RSTN === 1'b1 && PD === 1'b0 && RST === 1'b0) bank_moves_released++;
    always @(posedge INJ2) if (BANK !== 1'b1) inj2_without_bank++;

    // BOOST may be high only while PD is low and RSTX still high
    int boost_out_of_place = 0;

    always @(negedge CLK) if (RSTN === 1'b1 && BOOST !== 1'b0 && (PD !== 1'b0 || RSTX !== 1'b1)) boost_out_of_place++;

    // Predict every output from the wake-up and tester-mode timing, one CLK edge at a time.
    // The prediction reads CQ itself, so PASS is checked against the model's own answers.
    logic [1:0] en_seen = '0;
    logic [1:0] tm_seen = '0;
    logic [1:0] range_seen = '0;
    int         count = -1;
    logic       tester = 1'b0;
    logic       bank = 1'b0;
    logic       answers_right = 1'b0;
    logic [3:0] answers = 'x;
    logic       first_answer = 1'bx;
    logic       expect_pd = 1'b1, expect_boost = 1'b0, expect_rst = 1'b1, expect_rstx = 1'b1, expect_ready = 1'b0;
    logic       expect_inj = 1'b0, expect_inj2 = 1'b0, expect_bank = 1'b0;
    logic       expect_ctrk = 1'b0, expect_cfire = 1'b0;
    logic       expect_done = 1'b0, expect_pass = 1'b0;
    logic [1:0] expect_csel = 2'd0;

    function automatic logic firing(input int value);
        return value == PrimeFireAt || value == 36 || value == 44 || value == 52 || value == 60;
    endfunction

    function automatic logic tracking(input int value);
        return value == 1 || (value >= InjectAt && value <= TrackEnd)
            || (value >= 37 && value <= 40) || (value >= 45 && value <= 48) || (value >= 53 && value <= 58);
    endfunction

    function automatic logic second_step(input int value);
        return tester && bank && value > FirstStepFireAt;
    endfunction

    // count within the range-0 sequence
    function automatic int phase(input int value);
        return second_step(value) ? value - RangeShift : value;
    endfunction

    task automatic predict_outputs();
        int now;
        now = phase(count);
        expect_pd    = count < 0;
        expect_boost = count >= 0 && count < BoostEndAt;
        expect_rstx  = count < RstxFallAt;
        expect_rst   = count < RstFallAt;
        expect_ready = count >= RstFallAt;
        expect_bank  = bank;
        expect_inj   = tester && count >= InjectAt;
        expect_inj2  = second_step(count);
        expect_ctrk  = tester && tracking(now);
        expect_cfire = tester && firing(now);
        expect_csel  = !tester || now < CompareAt ? 2'd0
            : Order[2 * ((now - CompareAt) / 8 > 3 ? 3 : (now - CompareAt) / 8) +: 2];
        expect_done  = tester && now == DoneAt;
        expect_pass  = expect_done && answers_right;
    endtask

    always @(negedge RSTN) begin
        en_seen = '0;
        tm_seen = '0;
        range_seen = '0;
        count = -1;
        tester = 1'b0;
        bank = 1'b0;
        predict_outputs();
    end

    // Only EN's first stage sees every edge. The second stage and the two stages of TM and RANGE
    // see the edges that the clock gate passes: while EN's first stage is high, while awake and
    // until asleep. BANK is taken from RANGE like the tester mode from TM.
    logic asleep_seen = 1'b1;

    always @(negedge RSTN) asleep_seen = 1'b1;

    always @(posedge CLK) if (RSTN) begin
        logic awake_before;
        logic tm_before;
        logic range_before;
        logic gate_open;
        gate_open = en_seen[0] || en_seen[1] || !asleep_seen;
        awake_before = en_seen[1];
        tm_before = tm_seen[1];
        range_before = range_seen[1];
        if (gate_open) begin
            en_seen = {en_seen[0], EN};
            tm_seen = {tm_seen[0], TM};
            range_seen = {range_seen[0], RANGE};
            asleep_seen = !awake_before;
        end else begin
            en_seen[0] = EN;
        end

        if (!awake_before) begin
            count = -1;
            tester = 1'b0;
        end else if (count < 0) begin
            count = 0;
            answers_right = 1'b1;
            answers = 'x;
            first_answer = 1'bx;
        end else begin
            if (tester && bank && count == FirstStepFireAt) begin
                first_answer = CQ;
                answers_right = answers_right && CQ === 1'b1;
            end else if (tester && phase(count) >= FirstStepFireAt && firing(phase(count))) begin
                answers[(phase(count) - FirstStepFireAt) / 8] = CQ;
                answers_right = answers_right && CQ === GoodAnswers[(phase(count) - FirstStepFireAt) / 8];
            end
            if (count == 0) begin
                tester = tm_before;
                bank = range_before;
            end
            if (phase(count) < DoneAt)
                count++;
        end

        predict_outputs();
    end

    // compare the outputs with the prediction in the middle of every low phase
    int mismatches_shown = 0;

    logic compare_on = 1'b1;

    always @(negedge CLK) if (compare_on) begin
        logic same;
        same = PD === expect_pd && BOOST === expect_boost && RST === expect_rst && RSTX === expect_rstx
            && READY === expect_ready && BANK === expect_bank && INJ === expect_inj
            && INJ2 === expect_inj2 && CTRK === expect_ctrk && CFIRE === expect_cfire
            && CSEL === expect_csel && DONE === expect_done && PASS === expect_pass;
        checks++;
        if (!same) begin
            failures++;
            if (mismatches_shown < 10) begin
                mismatches_shown++;
                $display("FAIL at %0t ns: count %0d outputs %b%b%b%b%b%b%b%b%b%b%b%b%b, expected %b%b%b%b%b%b%b%b%b%b%b%b%b",
                    $realtime, count, PD, BOOST, RST, RSTX, READY, BANK, INJ, INJ2, CTRK, CFIRE, CSEL, DONE, PASS,
                    expect_pd, expect_boost, expect_rst, expect_rstx, expect_ready, expect_bank, expect_inj, expect_inj2,
                    expect_ctrk, expect_cfire, expect_csel, expect_done, expect_pass);
            end
        end
    end

    // stimulus helpers; inputs change 10 ns after a rising edge
    task automatic wait_edges(input int number);
        repeat (number) @(posedge CLK);
    endtask

    task automatic set_en(input logic value);
        @(posedge CLK);
        #10 EN = value;
    endtask

    task automatic wake(input logic tester_mode, input logic range_value = 1'b0);
        @(posedge CLK);
        #5 TM = tester_mode;
        RANGE = range_value;
        #5 EN = 1'b1;
    endtask

    function automatic logic asleep_outputs();
        return PD === 1'b1 && BOOST === 1'b0 && RST === 1'b1 && RSTX === 1'b1 && READY === 1'b0 && INJ === 1'b0
            && INJ2 === 1'b0 && CTRK === 1'b0 && CSEL === 2'd0 && CFIRE === 1'b0 && DONE === 1'b0
            && PASS === 1'b0;
    endfunction

    localparam int SleepEdge = 3;

    task automatic sleep_and_check(input string name);
        set_en(1'b0);
        wait_edges(SleepEdge - 1);
        #1 check(!asleep_outputs(), {name, ": still awake one edge before the sleep edge"});
        wait_edges(1);
        #1 check(asleep_outputs(), {name, ": asleep at the third edge after EN falls"});
        gated_edges = 0;
        wait_edges(10);
        check(gated_edges == 0, {name, ": gated clock stopped while asleep"});
    endtask

    // the boost of the wake-up just run, which must end before RSTX falls
    task automatic check_boost(input string name);
        check(boost_rise_edge == PdEdge, $sformatf("%s: BOOST rose at edge %0d, expected %0d", name, boost_rise_edge, PdEdge));
        check(boost_fall_edge == BoostEdge, $sformatf("%s: BOOST fell at edge %0d, expected %0d", name, boost_fall_edge, BoostEdge));
        check(boost_fall_edge < rstx_fall_edge, $sformatf("%s: BOOST fell at edge %0d, not before RSTX at edge %0d",
            name, boost_fall_edge, rstx_fall_edge));
    endtask

    // one tester run in either range, checked for its timing, PASS and comparator firings
    task automatic run_test(input string name, input logic range_value, input logic expect_pass_bit);
        int firings_before, inj2_before, done_edge, firings_expected;
        realtime done_after;
        firings_before = analog.firings;
        inj2_before = inj2_rises;
        done_rise_edge = -1;
        boost_rise_edge = -1;
        boost_fall_edge = -1;
        done_edge = range_value ? DoneEdgeRange1 : DoneEdge;
        done_after = (done_edge - 0.2) * Period;
        firings_expected = range_value ? 6 : 5;
        wake(1'b1, range_value);
        wait_edges(done_edge + 2);
        check(done_rise_edge == done_edge, $sformatf("%s: DONE at edge %0d, expected %0d", name, done_rise_edge, done_edge));
        check(done_rise_time - en_time > done_after - 100.0 && done_rise_time - en_time < done_after + 100.0,
            $sformatf("%s: DONE %0.0f ns after EN, expected %0.0f ns", name, done_rise_time - en_time, done_after));
        check(DONE === 1'b1, {name, ": DONE high"});
        check_boost(name);
        check(BANK === range_value, $sformatf("%s: BANK %b in range %b", name, BANK, range_value));
        check(inj2_rises - inj2_before == int'(range_value), $sformatf("%s: INJ2 rose %0d times", name, inj2_rises - inj2_before));
        check(PASS === expect_pass_bit, $sformatf("%s: PASS %b, expected %b", name, PASS, expect_pass_bit));
        check(analog.firings - firings_before == firings_expected,
            $sformatf("%s: %0d comparator firings, expected %0d", name, analog.firings - firings_before, firings_expected));
        if (range_value)
            $display("%s: first step %b, answers %b, PASS %b, DONE %0.0f ns after EN", name, first_answer, answers, PASS,
                done_rise_time - en_time);
        else
            $display("%s: answers %b, PASS %b, DONE %0.0f ns after EN", name, answers, PASS, done_rise_time - en_time);
    endtask

    // put the analog model back to a good part
    task automatic good_part();
        analog.test_step = 1.0;
        analog.test_step2 = 1.0;
        analog.cm_offset = 0.0;
        analog.bank_stuck_off = 1'b0;
        analog.bank_stuck_on = 1'b0;
    endtask

    // one tester run with the analog model moved, which must clear PASS
    task automatic failing_test(input string name, input logic range_value, input real step, input real step2,
                                input real cm_offset, input logic expected_first, input logic [3:0] expected_answers);
        $display("logic bench: %s", name);
        analog.test_step = step;
        analog.test_step2 = step2;
        analog.cm_offset = cm_offset;
        run_test(name, range_value, 1'b0);
        check(answers === expected_answers, $sformatf("%s: answers %b, expected %b", name, answers, expected_answers));
        if (range_value)
            check(first_answer === expected_first, $sformatf("%s: first step %b, expected %b", name, first_answer, expected_first));
        sleep_and_check(name);
        good_part();
    endtask

    // one tester run with a fault of the bank switch, which must clear PASS
    task automatic bank_fault_test(input string name, input logic range_value, input logic stuck_on);
        $display("logic bench: %s", name);
        analog.bank_stuck_on = stuck_on;
        analog.bank_stuck_off = !stuck_on;
        run_test(name, range_value, 1'b0);
        sleep_and_check(name);
        good_part();
    endtask

    // a plain wake-up that checks which range was taken
    task automatic range_taken(input string name, input logic range_value, input int late_edges,
                               input logic expected_bank);
        int inj2_before;
        $display("logic bench: %s", name);
        inj2_before = inj2_rises;
        wake(1'b1, 1'b0);
        if (late_edges > 0) begin
            wait_edges(late_edges);
            #10 RANGE = range_value;
        end
        wait_edges(DoneEdgeRange1 + 4);
        check(BANK === expected_bank, $sformatf("%s: BANK %b, expected %b", name, BANK, expected_bank));
        check(inj2_rises - inj2_before == int'(expected_bank), $sformatf("%s: INJ2 rose %0d times", name, inj2_rises - inj2_before));
        check(DONE === 1'b1 && PASS === 1'b1, {name, ": test finished and passed"});
        sleep_and_check(name);
    endtask

    // tests
    initial begin
        logic [12:0] held;
        int start_inj_rises;

        $display("logic bench: reset");
        #(3 * Period) RSTN = 1'b1;
        wait_edges(2);
        check(asleep_outputs() && BANK === 1'b0, "reset: asleep outputs after RSTN");

        $display("logic bench: asleep");
        gated_edges = 0;
        wait_edges(20);
        check(gated_edges == 0, "asleep: gated clock stopped");
        check(dut.count === 6'd0 && asleep_outputs(), "asleep: registers hold");
        check(dut.en_sync === 2'b00 && dut.tm_sync === 2'b00 && dut.range_sync === 2'b00,
            "asleep: synchronisers hold a low EN, TM and RANGE");

        // RANGE is outside the clock gate's rest condition, so it never starts the clock
        $display("logic bench: RANGE toggled while asleep");
        gated_edges = 0;
        repeat (4) begin
            wait_edges(2);
            #10 RANGE = !RANGE;
        end
        wait_edges(4);
        check(gated_edges == 0 && BANK === 1'b0, "RANGE asleep: gated clock stopped and BANK held");

        // Registers upset while asleep, as after a power-up without RSTN, must return to sleep.
        // A released register keeps its forced value until the design assigns it again.
        $display("logic bench: registers upset while asleep");
        compare_on = 1'b0;
        force dut.READY = 1'b1;
        force dut.INJ = 1'b1;
        force dut.INJ2 = 1'b1;
        force dut.DONE = 1'b1;
        force dut.PASS = 1'b1;
        force dut.RST = 1'b0;
        #1;
        release dut.READY;
        release dut.INJ;
        release dut.INJ2;
        release dut.DONE;
        release dut.PASS;
        release dut.RST;
        check(READY === 1'b1 && INJ2 === 1'b1 && DONE === 1'b1 && RST === 1'b0, "upset: registers hold the upset until an edge");
        wait_edges(2);
        #1 check(asleep_outputs(), "upset: asleep again within two edges");
        gated_edges = 0;
        wait_edges(10);
        check(gated_edges == 0, "upset: gated clock stopped again");

        // INJ2 alone must open the gate too
        force dut.INJ2 = 1'b1;
        #1 release dut.INJ2;
        wait_edges(2);
        #1 check(asleep_outputs(), "upset of INJ2: asleep again within two edges");
        gated_edges = 0;
        wait_edges(10);
        check(gated_edges == 0, "upset of INJ2: gated clock stopped again");

        // and so must BOOST
        force dut.BOOST = 1'b1;
        #1 release dut.BOOST;
        wait_edges(2);
        #1 check(asleep_outputs(), "upset of BOOST: asleep again within two edges");
        gated_edges = 0;
        wait_edges(10);
        check(gated_edges == 0, "upset of BOOST: gated clock stopped again");
        compare_on = 1'b1;
        inj2_without_bank = 0;
        boost_out_of_place = 0;

        $display("logic bench: wake-up");
        tester_activity = 1'b0;
        boost_rise_edge = -1;
        boost_fall_edge = -1;
        wake(1'b0);
        wait_edges(PdEdge - 1);
        #1 check(PD === 1'b1, "wake-up: PD still high at the second edge");
        wait_edges(DoneEdge + 10);
        check(pd_fall_edge == PdEdge, $sformatf("wake-up: PD fell at edge %0d, expected %0d", pd_fall_edge, PdEdge));
        check(rstx_fall_edge == RstxEdge, $sformatf("wake-up: RSTX fell at edge %0d, expected %0d", rstx_fall_edge, RstxEdge));
        check(rst_fall_edge == RstEdge, $sformatf("wake-up: RST fell at edge %0d, expected %0d", rst_fall_edge, RstEdge));
        check(ready_rise_edge == RstEdge, $sformatf("wake-up: READY rose at edge %0d, expected %0d", ready_rise_edge, RstEdge));
        check_boost("wake-up");
        check(READY === 1'b1 && PD === 1'b0 && RST === 1'b0 && RSTX === 1'b0, "wake-up: READY held while EN is high");
        check(!tester_activity, "wake-up: no tester activity with TM low");
        check(analog.firings == 0, "wake-up: comparator never fired");
        sleep_and_check("wake-up");

        $display("logic bench: wake-up in range 1");
        tester_activity = 1'b0;
        boost_rise_edge = -1;
        boost_fall_edge = -1;
        wake(1'b0, 1'b1);
        wait_edges(DoneEdgeRange1 + 10);
        check(BANK === 1'b1 && READY === 1'b1 && rst_fall_edge == RstEdge, "wake-up in range 1: bank on, READY on time");
        check_boost("wake-up in range 1");
        check(!tester_activity, "wake-up in range 1: no tester activity with TM low");
        sleep_and_check("wake-up in range 1");
        check(BANK === 1'b1, "wake-up in range 1: BANK held asleep");

        $display("logic bench: EN dropped within the reset");
        start_inj_rises = inj_rises;
        wake(1'b1);
        wait_edges(PdEdge + 4);
        check(RST === 1'b1 && PD === 1'b0 && BANK === 1'b0, "EN drop: inside the reset, bank taken off");
        sleep_and_check("EN drop");
        check(inj_rises == start_inj_rises, "EN drop: no injection");
        wait_edges(5);
        check(asleep_outputs(), "EN drop: stays asleep");

        // The boost must be over a whole cycle before the front end leaves its reset
        $display("logic bench: boost over before RSTX falls");
        wake(1'b1);
        wait_edges(PdEdge + RstxFallAt - 1);
        #1 check(RSTX === 1'b1 && BOOST === 1'b0, "boost over: BOOST low in the last cycle before RSTX falls");
        wait_edges(1);
        #1 check(RSTX === 1'b0 && BOOST === 1'b0, "boost over: BOOST low as RSTX falls");
        sleep_and_check("boost over");

        $display("logic bench: RSTN within the boost");
        wake(1'b1);
        wait_edges(PdEdge + 1);
        #10 check(BOOST === 1'b1, "RSTN in the boost: BOOST high");
        RSTN = 1'b0;
        #1 check(asleep_outputs() && BOOST === 1'b0, "RSTN in the boost: BOOST low at once");
        wait_edges(3);
        check(asleep_outputs(), "RSTN in the boost: outputs held in reset");
        #10 RSTN = 1'b1;
        edges = 0;
        boost_rise_edge = -1;
        boost_fall_edge = -1;
        wait_edges(DoneEdge + 2);
        check_boost("RSTN in the boost");
        check(DONE === 1'b1 && PASS === 1'b1, "RSTN in the boost: test after release passed");
        sleep_and_check("RSTN in the boost");

        $display("logic bench: tester-mode pass");
        run_test("pass", 1'b0, 1'b1);
        check(answers === GoodAnswers, $sformatf("pass: answers %b, expected %b", answers, GoodAnswers));
        check(done_rise_time - en_time > 3090.0 && done_rise_time - en_time < 3290.0,
            $sformatf("pass: DONE %0.0f ns after EN", done_rise_time - en_time));
        wait_edges(40);
        check(DONE === 1'b1 && PASS === 1'b1 && READY === 1'b1, "pass: DONE and PASS held until EN falls");
        sleep_and_check("pass");

        // make one comparison fail at a time
        failing_test("differential below 0.95 V", 1'b0, 0.90, 1.0, 0.0, 1'bx, 4'b1011);
        failing_test("differential above 1.05 V", 1'b0, 1.10, 1.0, 0.0, 1'bx, 4'b0010);
        failing_test("common mode below THCL", 1'b0, 1.0, 1.0, -0.05, 1'bx, 4'b1000);
        failing_test("common mode above THCH", 1'b0, 1.0, 1.0, 0.05, 1'bx, 4'b1110);
        bank_fault_test("bank stuck on in range 0", 1'b0, 1'b1);
        check(answers === 4'b1011, $sformatf("bank stuck on: answers %b, expected 1011", answers));

        $display("logic bench: tester-mode pass in range 1");
        run_test("range 1 pass", 1'b1, 1'b1);
        check(first_answer === 1'b1 && answers === GoodAnswers,
            $sformatf("range 1 pass: first step %b, answers %b", first_answer, answers));
        check(done_rise_time - en_time > 4490.0 && done_rise_time - en_time < 4690.0,
            $sformatf("range 1 pass: DONE %0.0f ns after EN", done_rise_time - en_time));
        wait_edges(40);
        check(DONE === 1'b1 && PASS === 1'b1 && BANK === 1'b1 && INJ2 === 1'b1, "range 1 pass: DONE, PASS, BANK and INJ2 held");
        sleep_and_check("range 1 pass");

        // make one range-1 comparison fail at a time; C_T alone gives 0.96 V in the first
        failing_test("range 1, first step above 0.95 V", 1'b1, 1.92, 0.08, 0.0, 1'b0, 4'b1010);
        failing_test("range 1, differential below 0.95 V", 1'b1, 0.90, 0.90, 0.0, 1'b1, 4'b1011);
        failing_test("range 1, differential above 1.05 V", 1'b1, 1.10, 1.10, 0.0, 1'b1, 4'b0010);
        failing_test("range 1, common mode below THCL", 1'b1, 1.0, 1.0, -0.05, 1'b1, 4'b1000);
        failing_test("range 1, common mode above THCH", 1'b1, 1.0, 1.0, 0.05, 1'b1, 4'b1110);

        // A bank stuck off reads 1.0 V at the first step and a clipped 1.3 V in all
        bank_fault_test("bank stuck off in range 1", 1'b1, 1'b0);
        check(first_answer === 1'b0 && answers === 4'b0010,
            $sformatf("bank stuck off: first step %b, answers %b, expected 0 and 0010", first_answer, answers));

        $display("logic bench: RANGE raised within an active window");
        wake(1'b1, 1'b0);
        wait_edges(12);
        #10 RANGE = 1'b1;
        wait_edges(DoneEdgeRange1 + 4);
        check(BANK === 1'b0 && INJ2 === 1'b0, "late RANGE: bank stays off in this window");
        check(DONE === 1'b1 && PASS === 1'b1 && done_rise_edge == DoneEdge, "late RANGE: range-0 test passed");
        sleep_and_check("late RANGE");
        check(BANK === 1'b0, "late RANGE: BANK held asleep");
        run_test("late RANGE, next wake-up", 1'b1, 1'b1);
        sleep_and_check("late RANGE, next wake-up");

        $display("logic bench: RANGE dropped within a range-1 test");
        wake(1'b1, 1'b1);
        wait_edges(PdEdge + 20);
        #10 RANGE = 1'b0;
        wait_edges(DoneEdgeRange1 - PdEdge - 20 + 2);
        check(BANK === 1'b1 && DONE === 1'b1 && PASS === 1'b1 && done_rise_edge == DoneEdgeRange1,
            "RANGE drop: range-1 test finished and passed");
        sleep_and_check("RANGE drop");

        // RANGE is read one cycle after PD falls, so it may follow EN by one cycle but not by two
        range_taken("RANGE raised one cycle after EN", 1'b1, 1, 1'b1);
        RANGE = 1'b0;
        range_taken("RANGE raised two cycles after EN", 1'b1, 2, 1'b0);
        RANGE = 1'b0;

        $display("logic bench: EN dropped within the second step");
        wake(1'b1, 1'b1);
        wait_edges(PdEdge + FirstStepFireAt + 8);
        check(INJ2 === 1'b1 && DONE === 1'b0, "EN drop in range 1: within the second step");
        sleep_and_check("EN drop in range 1");
        run_test("range 0 after a range-1 test cut short", 1'b0, 1'b1);
        sleep_and_check("range 0 after a range-1 test cut short");

        $display("logic bench: TM raised within an active window");
        tester_activity = 1'b0;
        wake(1'b0);
        wait_edges(12);
        #10 TM = 1'b1;
        wait_edges(DoneEdge + 10);
        check(!tester_activity, "late TM: no test in this window");
        check(READY === 1'b1 && DONE === 1'b0, "late TM: plain wake-up");
        sleep_and_check("late TM");

        // TM is read one cycle after PD falls, so it may follow EN by one cycle but not by two
        $display("logic bench: TM raised one cycle after EN");
        tester_activity = 1'b0;
        wake(1'b0);
        wait_edges(1);
        #10 TM = 1'b1;
        wait_edges(DoneEdge + 10);
        check(tester_activity && DONE === 1'b1, "TM one cycle behind EN: test in this window");
        sleep_and_check("TM one cycle behind EN");
        TM = 1'b0;

        $display("logic bench: TM raised two cycles after EN");
        tester_activity = 1'b0;
        wake(1'b0);
        wait_edges(2);
        #10 TM = 1'b1;
        wait_edges(DoneEdge + 10);
        check(!tester_activity, "TM two cycles behind EN: no test in this window");
        sleep_and_check("TM two cycles behind EN");

        $display("logic bench: TM dropped within a test");
        wake(1'b1);
        wait_edges(30);
        #10 TM = 1'b0;
        wait_edges(DoneEdge - 30 + 2);
        check(DONE === 1'b1 && PASS === 1'b1, "TM drop: test finished and passed");
        sleep_and_check("TM drop");

        $display("logic bench: clock held within a test");
        wake(1'b1, 1'b1);
        wait_edges(PdEdge + 30);
        @(negedge CLK) clock_run = 1'b0;
        held = {PD, BOOST, RST, RSTX, READY, INJ, INJ2, CTRK, CSEL, CFIRE, DONE, PASS};
        repeat (10) begin
            #(Period * 2);
            check({PD, BOOST, RST, RSTX, READY, INJ, INJ2, CTRK, CSEL, CFIRE, DONE, PASS} === held, "clock held: outputs hold");
        end
        check(CLK === 1'b0, "clock held: CLK low");
        clock_run = 1'b1;
        wait_edges(DoneEdgeRange1 - PdEdge - 30 + 2);
        check(done_rise_edge == DoneEdgeRange1, $sformatf("clock held: DONE at edge %0d, expected %0d", done_rise_edge, DoneEdgeRange1));
        check(done_rise_time - en_time > 5490.0 && done_rise_time - en_time < 5690.0,
            $sformatf("clock held: DONE %0.0f ns after EN, 1 us later than usual", done_rise_time - en_time));
        check(DONE === 1'b1 && PASS === 1'b1, "clock held: test passed");
        sleep_and_check("clock held");
        RANGE = 1'b0;

        // EN falling is acted on only through the synchroniser, so the clock must run on
        $display("logic bench: EN dropped with the clock held");
        wake(1'b1);
        wait_edges(PdEdge + 30);
        @(negedge CLK) clock_run = 1'b0;
        held = {PD, BOOST, RST, RSTX, READY, INJ, INJ2, CTRK, CSEL, CFIRE, DONE, PASS};
        #10 EN = 1'b0;
        #(Period * 20);
        check({PD, BOOST, RST, RSTX, READY, INJ, INJ2, CTRK, CSEL, CFIRE, DONE, PASS} === held, "EN drop, clock held: outputs hold");
        clock_run = 1'b1;
        wait_edges(SleepEdge);
        #1 check(asleep_outputs(), "EN drop, clock held: asleep at the third edge once the clock runs");

        $display("logic bench: RSTN within a test");
        wake(1'b1, 1'b1);
        wait_edges(PdEdge + 50);
        #10 RSTN = 1'b0;
        #1 check(asleep_outputs() && BANK === 1'b0, "RSTN: outputs reset at once");
        wait_edges(3);
        check(asleep_outputs(), "RSTN: outputs held in reset");
        #10 RSTN = 1'b1;
        edges = 0;
        wait_edges(PdEdge + DoneAtRange1 + 2);
        check(pd_fall_edge == PdEdge, $sformatf("RSTN: PD fell at edge %0d after release, expected %0d", pd_fall_edge, PdEdge));
        check(BANK === 1'b1 && DONE === 1'b1 && PASS === 1'b1, "RSTN: range-1 test after release passed");
        sleep_and_check("RSTN");

        // BANK moved only within the reset, and no charge was moved in an active window
        check(bank_moves_released == 0, $sformatf("BANK moved %0d times while released", bank_moves_released));
        check(analog.bank_moves_released == 0, $sformatf("the model saw BANK move %0d times while released", analog.bank_moves_released));
        check(inj2_without_bank == 0, $sformatf("INJ2 rose %0d times with BANK low", inj2_without_bank));
        check(boost_out_of_place == 0, $sformatf("BOOST high in %0d cycles with PD high or RSTX low", boost_out_of_place));

        $display("logic bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // stop a bench that hangs
    initial begin
        #1ms;
        $display("logic bench: time-out");
        $fatal(1, "time-out");
    end

endmodule
