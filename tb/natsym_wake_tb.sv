`timescale 1ns / 1ps

module natsym_wake_tb;

    localparam realtime HALF_PERIOD = 15258.789;
    localparam realtime PERIOD      = 2 * HALF_PERIOD;
    localparam realtime SETTLE      = 0.001;
    localparam int      OPEN_EDGE   = 5;
    localparam int      READY_EDGES = 14;
    localparam int      CLOSE_EDGE  = 2;
    localparam int      CHOP_CYCLES = 8;

    logic clk = 1'b0;
    logic rst_n;
    logic enable;
    logic bias_good;
    wire  bias_en;
    wire  short;
    wire  ready;
    wire  chop;

    natsym_wake dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .enable    (enable),
        .bias_good (bias_good),
        .bias_en   (bias_en),
        .short     (short),
        .ready     (ready),
        .chop      (chop)
    );

    int checks   = 0;
    int failures = 0;

    task automatic check(string name, bit ok);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0.3f ns", name, $realtime);
        end
    endtask

    // clock, stoppable at either level
    bit clock_run = 1'b1;

    always begin
        if (clock_run) begin
            #(HALF_PERIOD);
            if (clock_run) clk = ~clk;
        end else begin
            @(clock_run);
        end
    end

    // bias_good of the macro, which rises a start-up delay after bias_en and is
    // gated by it. bias_lost pulls it low while bias_en stays high.
    realtime startup_delay = 100_000.0;
    bit      bias_lost     = 1'b0;
    logic    macro_good    = 1'b0;
    int      bias_epoch    = 0;

    task automatic start_bias(realtime delay, int epoch);
        #(delay);
        if (epoch == bias_epoch) macro_good = 1'b1;
    endtask

    always @(bias_en) begin
        bias_epoch++;
        macro_good = 1'b0;
        if (bias_en === 1'b1)
            fork
                start_bias(startup_delay, bias_epoch);
            join_none
    end

    assign bias_good = macro_good & bias_en & ~bias_lost;

    // edge and output event marks
    int      edge_count;
    realtime edge_time;

    int      good_rises, good_rise_edge;
    realtime good_rise_offset;
    int      good_falls, good_fall_edge;
    int      short_falls, short_fall_edge;
    bit      short_fall_on_edge;
    realtime short_fall_time;
    int      short_rises, short_rise_edge;
    bit      short_rise_on_edge;
    int      ready_rises, ready_rise_edge;
    bit      ready_rise_on_edge;
    realtime ready_rise_time;
    int      ready_falls, ready_fall_edge;
    bit      ready_fall_on_edge;

    task automatic clear_marks();
        good_rises  = 0;
        good_falls  = 0;
        short_falls = 0;
        short_rises = 0;
        ready_rises = 0;
        ready_falls = 0;
    endtask

    always @(posedge clk) begin
        edge_count++;
        edge_time = $realtime;
    end

    always @(posedge bias_good) begin
        good_rises++;
        good_rise_edge   = edge_count;
        good_rise_offset = $realtime - edge_time;
    end

    always @(negedge bias_good) begin
        good_falls++;
        good_fall_edge = edge_count;
    end

    always @(negedge short) begin
        short_falls++;
        short_fall_edge    = edge_count;
        short_fall_on_edge = $realtime == edge_time;
        short_fall_time    = $realtime;
    end

    always @(posedge short) begin
        short_rises++;
        short_rise_edge    = edge_count;
        short_rise_on_edge = $realtime == edge_time;
    end

    always @(posedge ready) begin
        ready_rises++;
        ready_rise_edge    = edge_count;
        ready_rise_on_edge = $realtime == edge_time;
        ready_rise_time    = $realtime;
    end

    always @(negedge ready) begin
        ready_falls++;
        ready_fall_edge    = edge_count;
        ready_fall_on_edge = $realtime == edge_time;
    end

    // Icarus 13 gives $isunknown of a concatenation as 1 even when every bit is
    // known, so each output is tested on its own.
    function automatic bit known(logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    // invariants, checked on every change
    bit watching = 1'b0;

    always @(enable or rst_n or bias_en) begin
        #(SETTLE);
        if (watching) check("bias_en_is_enable_and_rst_n", bias_en === (enable & rst_n));
    end

    always @(bias_en or short or ready or chop) begin
        #(SETTLE);
        if (watching) begin
            check("outputs_known", known(bias_en) && known(short) && known(ready) && known(chop));
            if (bias_en !== 1'b1)
                check("idle_outputs", short === 1'b1 && ready === 1'b0 && chop === 1'b0);
            if (ready === 1'b1) check("ready_only_when_open", short === 1'b0);
        end
    end

    // chop toggles on every rising edge while bias_en is high, and moves at no
    // other time except its clear
    logic chop_at_edge;
    bit   chop_running;

    always @(posedge clk) begin
        chop_at_edge = chop;
        chop_running = bias_en === 1'b1;
        #(SETTLE);
        if (watching && chop_running && bias_en === 1'b1)
            check("chop_toggles_on_edge", known(chop_at_edge) && chop === ~chop_at_edge);
    end

    always @(chop) begin
        if (watching)
            check("chop_moves_on_edge_or_clear", $realtime == edge_time || bias_en !== 1'b1);
    end

    // helpers
    function automatic bit state_clear();
        return dut.bias_meta === 1'b0 && dut.bias_sync === 1'b0 && dut.count === '0
            && dut.open_q === 1'b0 && dut.ready_q === 1'b0 && dut.chop_q === 1'b0;
    endfunction

    task automatic edges(int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic at_phase(realtime phase);
        @(posedge clk);
        #(phase);
    endtask

    task automatic expect_idle(string name);
        #(SETTLE);
        check({name, "_bias_en_low"}, bias_en === 1'b0);
        check({name, "_short_high"}, short === 1'b1);
        check({name, "_ready_low"}, ready === 1'b0);
        check({name, "_chop_low"}, chop === 1'b0);
        check({name, "_state_cleared"}, state_clear());
    endtask

    task automatic wake(string name, realtime delay);
        startup_delay = delay;
        clear_marks();
        enable = 1'b1;
        #(SETTLE);
        check({name, "_bias_en_with_enable"}, bias_en === 1'b1);
        check({name, "_short_held"}, short === 1'b1 && ready === 1'b0);
    endtask

    task automatic power_down(string name);
        enable = 1'b0;
        expect_idle({name, "_power_down"});
    endtask

    // waits for bias_good and the whole count, then checks both release edges
    task automatic expect_release(string name);
        int start;
        start = edge_count;
        while (good_rises == 0 && edge_count - start < 40) @(posedge clk);
        check({name, "_bias_good_rose"}, good_rises > 0);
        while (edge_count < good_rise_edge + OPEN_EDGE + READY_EDGES + 2) @(posedge clk);
        #(SETTLE);
        check({name, "_short_opens_on_fifth_edge"}, short_falls == 1 && short_fall_on_edge
              && short_fall_edge == good_rise_edge + OPEN_EDGE);
        check({name, "_ready_after_fourteen_periods"}, ready_rises == 1 && ready_rise_on_edge
              && ready_rise_edge == short_fall_edge + READY_EDGES
              && ready_rise_time - short_fall_time > READY_EDGES * PERIOD - SETTLE
              && ready_rise_time - short_fall_time < READY_EDGES * PERIOD + SETTLE);
        check({name, "_no_close_while_good"}, short_rises == 0 && ready_falls == 0);
        check({name, "_released"}, short === 1'b0 && ready === 1'b1);
    endtask

    // drops bias_good at a phase and checks that the shorts close once the
    // synchroniser sees it
    task automatic expect_close(string name, bit was_ready);
        int fall_edge;
        clear_marks();
        bias_lost = 1'b1;
        fall_edge = edge_count;
        edges(CLOSE_EDGE + 1);
        #(SETTLE);
        check({name, "_shorts_close"}, short_rises == 1 && short_rise_on_edge
              && short_rise_edge == fall_edge + CLOSE_EDGE);
        if (was_ready)
            check({name, "_ready_falls_with_shorts"}, ready_falls == 1 && ready_fall_on_edge
                  && ready_fall_edge == short_rise_edge);
        else
            check({name, "_ready_stays_low"}, ready_rises == 0 && ready === 1'b0);
        check({name, "_count_restarted"}, dut.count === '0);
    endtask

    task automatic restore_good(realtime phase);
        at_phase(phase);
        clear_marks();
        bias_lost = 1'b0;
    endtask

    // period and high time of chop over whole cycles, from its first rise after
    // enable; the first rise must come on the first edge
    task automatic expect_chop(string name);
        realtime rise_time, fall_time, last_rise;
        int      first_edge, cycle;
        bit      period_ok, high_ok;
        period_ok  = 1'b1;
        high_ok    = 1'b1;
        first_edge = edge_count + 1;
        @(posedge chop);
        rise_time = $realtime;
        check({name, "_chop_starts_on_first_edge"}, edge_count == first_edge
              && rise_time == edge_time);
        for (cycle = 0; cycle < CHOP_CYCLES; cycle++) begin
            @(negedge chop);
            fall_time = $realtime;
            if (fall_time - rise_time < PERIOD - SETTLE || fall_time - rise_time > PERIOD + SETTLE)
                high_ok = 1'b0;
            last_rise = rise_time;
            @(posedge chop);
            rise_time = $realtime;
            if (rise_time - last_rise < 2 * PERIOD - SETTLE
                || rise_time - last_rise > 2 * PERIOD + SETTLE)
                period_ok = 1'b0;
        end
        check({name, "_chop_period_two_clocks"}, period_ok);
        check({name, "_chop_high_one_clock"}, high_ok);
    endtask

    int      phase_index;
    realtime good_phase;
    realtime pulse_width;
    bit      captured;
    string   name;

    initial begin
        #(400 * 1000 * 1000);
        $display("FAIL watchdog at %0.3f ns", $realtime);
        $finish(0);
    end

    initial begin
        rst_n  = 1'b0;
        enable = 1'b0;
        #(SETTLE);
        check("power_on_reset_outputs", bias_en === 1'b0 && short === 1'b1 && ready === 1'b0
              && chop === 1'b0);
        watching = 1'b1;
        edges(3);
        #(HALF_PERIOD / 3);
        rst_n = 1'b1;
        expect_idle("reset_released");
        edges(3);

        // normal wake-up
        $display("sequence normal_wakeup at %0.3f ns", $realtime);
        at_phase(0.3 * PERIOD);
        wake("normal_wakeup", 100_000.0);
        expect_chop("normal_wakeup");
        expect_release("normal_wakeup");
        edges(10);
        check("normal_wakeup_stays_ready", short === 1'b0 && ready === 1'b1
              && short_rises == 0 && ready_falls == 0);
        #(0.4 * PERIOD);
        power_down("normal_wakeup");
        edges(4);

        // bias_good rising at phases across the clock period, edges avoided by 1 ns
        $display("sequence good_phase at %0.3f ns", $realtime);
        for (phase_index = 0; phase_index <= 10; phase_index++) begin
            good_phase = phase_index == 0  ? 1.0 :
                         phase_index == 10 ? PERIOD - 1.0 : phase_index * PERIOD / 10;
            $sformat(name, "good_phase_%0d", phase_index);
            at_phase(0.25 * PERIOD);
            wake(name, 3 * PERIOD + good_phase - 0.25 * PERIOD);
            expect_release(name);
            check({name, "_rise_phase"}, good_rise_offset > good_phase - 2 * SETTLE
                  && good_rise_offset < good_phase + 2 * SETTLE);
            power_down(name);
            edges(2);
        end

        // bias_good already up before the first edge after enable
        $display("sequence fast_bias_good at %0.3f ns", $realtime);
        at_phase(0.5 * PERIOD);
        wake("fast_bias_good", 20.0);
        expect_release("fast_bias_good");
        power_down("fast_bias_good");
        edges(2);

        // enable pulses shorter than one period, straddling an edge so the first
        // synchroniser flop captures bias_good; the next enable must count afresh
        $display("sequence short_enable_pulse at %0.3f ns", $realtime);
        for (phase_index = 0; phase_index < 4; phase_index++) begin
            pulse_width = phase_index == 0 ? 1000.0 :
                          phase_index == 1 ? 10_000.0 :
                          phase_index == 2 ? 0.5 * PERIOD : PERIOD - 100.0;
            $sformat(name, "short_pulse_%0d", phase_index);
            @(posedge clk);
            #(PERIOD - pulse_width / 2);
            wake(name, 200.0);
            #(pulse_width - SETTLE - 1.0);
            captured = dut.bias_meta === 1'b1;
            check({name, "_pulse_captured_bias_good"}, captured);
            #(1.0);
            power_down(name);
            edges(3);
            #(0.6 * PERIOD);
            expect_idle({name, "_after_edges"});
            wake({name, "_next_enable"}, 100_000.0);
            expect_release({name, "_next_enable"});
            power_down({name, "_next_enable"});
            edges(2);
        end

        // enable held for three periods, so the count had started
        $display("sequence interrupted_count at %0.3f ns", $realtime);
        at_phase(0.2 * PERIOD);
        wake("interrupted_count", 500.0);
        edges(4);
        #(0.5 * PERIOD);
        check("interrupted_count_counting", dut.bias_sync === 1'b1 && dut.count !== '0 && short === 1'b1);
        power_down("interrupted_count");
        edges(1);
        #(0.3 * PERIOD);
        wake("interrupted_count_next", 60_000.0);
        expect_release("interrupted_count_next");
        power_down("interrupted_count_next");
        edges(2);

        // clock stopped low in power-down, restarted before enable
        $display("sequence stopped_clock_low at %0.3f ns", $realtime);
        at_phase(0.5 * PERIOD);
        wake("stopped_clock_low", 100_000.0);
        expect_release("stopped_clock_low");
        #(0.2 * PERIOD);
        power_down("stopped_clock_low");
        @(negedge clk);
        #(0.1 * PERIOD);
        clock_run = 1'b0;
        #(1_000_000.0);
        check("stopped_clock_low_level", clk === 1'b0);
        expect_idle("stopped_clock_low_stopped");
        clock_run = 1'b1;
        edges(2);
        #(0.7 * PERIOD);
        wake("stopped_clock_low_restart", 100_000.0);
        expect_release("stopped_clock_low_restart");
        power_down("stopped_clock_low_restart");
        edges(2);

        // clock stopped high while ready, power-down and enable with no clock,
        // then the clock restarts after bias_good is up
        $display("sequence stopped_clock_high at %0.3f ns", $realtime);
        at_phase(0.5 * PERIOD);
        wake("stopped_clock_high", 100_000.0);
        expect_release("stopped_clock_high");
        @(posedge clk);
        #(0.1 * PERIOD);
        clock_run = 1'b0;
        #(PERIOD);
        check("stopped_clock_high_level", clk === 1'b1);
        check("stopped_clock_high_ready_held", short === 1'b0 && ready === 1'b1);
        power_down("stopped_clock_high");
        #(500_000.0);
        expect_idle("stopped_clock_high_stopped");
        wake("stopped_clock_high_enable", 100_000.0);
        #(400_000.0);
        check("stopped_clock_high_bias_good_without_clock", bias_good === 1'b1);
        check("stopped_clock_high_held_without_clock", short === 1'b1 && ready === 1'b0
              && dut.bias_meta === 1'b0 && dut.count === '0);
        clock_run = 1'b1;
        expect_release("stopped_clock_high_enable");
        power_down("stopped_clock_high_enable");
        edges(2);

        // bias_good lost after ready
        $display("sequence lost_after_ready at %0.3f ns", $realtime);
        at_phase(0.5 * PERIOD);
        wake("lost_after_ready", 100_000.0);
        expect_release("lost_after_ready");
        at_phase(0.4 * PERIOD);
        expect_close("lost_after_ready", 1'b1);
        edges(2);
        restore_good(0.6 * PERIOD);
        expect_release("lost_after_ready_restored");

        // bias_good lost after the shorts opened, before ready
        $display("sequence lost_before_ready at %0.3f ns", $realtime);
        clear_marks();
        bias_lost = 1'b1;
        edges(CLOSE_EDGE + 2);
        restore_good(0.3 * PERIOD);
        edges(OPEN_EDGE + 3);
        #(0.45 * PERIOD);
        check("lost_before_ready_opened", short === 1'b0 && ready === 1'b0);
        expect_close("lost_before_ready", 1'b0);
        edges(3);
        restore_good(0.8 * PERIOD);
        expect_release("lost_before_ready_restored");

        // bias_good lost while counting, before the shorts open
        $display("sequence lost_while_counting at %0.3f ns", $realtime);
        clear_marks();
        bias_lost = 1'b1;
        edges(CLOSE_EDGE + 2);
        restore_good(0.5 * PERIOD);
        edges(3);
        #(0.5 * PERIOD);
        check("lost_while_counting_counting", dut.bias_sync === 1'b1 && short === 1'b1);
        clear_marks();
        bias_lost = 1'b1;
        edges(CLOSE_EDGE + 1);
        #(0.5 * PERIOD);
        check("lost_while_counting_count_restarted", dut.bias_sync === 1'b0 && dut.count === '0
              && short === 1'b1);
        check("lost_while_counting_never_opened", short_falls == 0);
        restore_good(0.5 * PERIOD);
        expect_release("lost_while_counting_restored");
        power_down("lost_while_counting");
        edges(2);

        // rst_n asserted in every state
        $display("sequence reset_in_state at %0.3f ns", $realtime);
        for (phase_index = 0; phase_index < 6; phase_index++) begin
            case (phase_index)
                0: name = "reset_in_idle";
                1: name = "reset_in_waiting";
                2: name = "reset_in_synchronising";
                3: name = "reset_in_counting";
                4: name = "reset_in_released";
                default: name = "reset_in_ready";
            endcase
            at_phase(0.5 * PERIOD);
            if (phase_index > 0) begin
                wake(name, 2 * PERIOD);
                case (phase_index)
                    1: begin
                        #(PERIOD);
                        check({name, "_reached"}, bias_good === 1'b0 && short === 1'b1);
                    end
                    2: begin
                        @(posedge bias_good);
                        edges(1);
                        #(0.3 * PERIOD);
                        check({name, "_reached"}, dut.bias_meta === 1'b1 && dut.bias_sync === 1'b0);
                    end
                    3: begin
                        @(posedge bias_good);
                        edges(3);
                        #(0.3 * PERIOD);
                        check({name, "_reached"}, dut.count !== '0 && short === 1'b1);
                    end
                    4: begin
                        @(posedge bias_good);
                        edges(OPEN_EDGE + 3);
                        #(0.3 * PERIOD);
                        check({name, "_reached"}, short === 1'b0 && ready === 1'b0);
                    end
                    default: begin
                        @(posedge bias_good);
                        edges(OPEN_EDGE + READY_EDGES + 2);
                        #(0.3 * PERIOD);
                        check({name, "_reached"}, short === 1'b0 && ready === 1'b1);
                    end
                endcase
            end
            rst_n = 1'b0;
            expect_idle(name);
            edges(4);
            #(0.2 * PERIOD);
            expect_idle({name, "_held"});
            if (phase_index == 0) enable = 1'b1;
            clear_marks();
            startup_delay = 50_000.0;
            rst_n = 1'b1;
            #(SETTLE);
            check({name, "_bias_en_with_release"}, bias_en === 1'b1);
            expect_release({name, "_released"});
            power_down(name);
            edges(2);
        end

        watching = 1'b0;
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("finished natsym_wake_tb");
        $finish(0);
    end

endmodule
