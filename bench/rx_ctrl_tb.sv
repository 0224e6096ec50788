`timescale 1ns / 1ps

module rx_ctrl_tb;

    localparam int  WAKE_CYCLES   = 50;
    localparam int  SETTLE_CYCLES = 10;
    localparam int  SEARCH_CYCLES = 12;
    localparam real STEP          = 2.5e-3;      // DAC step at the output, V
    localparam real HALF_STEP     = STEP / 2.0;  // bound on the calibrated residual, V
    localparam real SINK          = 0.5 * STEP;  // half-unit sink while cal is high, V
    localparam real MARGIN        = 5.0e-6;      // distance from a code boundary, V

    // Rising clk edges after the release of the reset at which each phase begins.
    // The synchroniser takes the first two.
    localparam int ON_EDGE     = 3;
    localparam int FAST_EDGE   = ON_EDGE + WAKE_CYCLES;
    localparam int SEARCH_EDGE = FAST_EDGE + SETTLE_CYCLES;
    localparam int READY_EDGE  = SEARCH_EDGE + SEARCH_CYCLES;

    // en is asynchronous, so the first synchroniser flop can take the first edge after the
    // release or the next one. The short first gated pulse when en rises while clk is high is
    // such an edge, so on comes 20 to 60 ns after en.
    localparam realtime ON_EARLIEST    = 20.0;
    localparam realtime ON_LATEST      = 60.0;
    localparam realtime READY_EARLIEST = 1460.0;
    localparam realtime READY_LATEST   = 1500.0;

    // CHECKS
    typedef enum int {
        CHECK_ON, CHECK_CAL, CHECK_FAST, CHECK_STROBE, CHECK_DAC, CHECK_READY,
        CHECK_RESET, CHECK_OFF_EDGE, CHECK_STILL, CHECK_READY_CAL, CHECK_GATE,
        CHECK_CODE, CHECK_RESIDUAL, CHECK_STROBES, CHECK_ON_TIME, CHECK_READY_TIME, CHECK_LO,
        CHECK_COUNT
    } check_t;

    // DEVICE UNDER TEST
    logic       clk = 1'b0;
    logic       rst_n;
    logic       en;
    logic       gain_lo;
    logic       dec;
    logic       on;
    logic       cal;
    logic       fast;
    logic       lo;
    logic       strobe;
    logic [5:0] dac;
    logic       ready;

    rx_ctrl dut (.*);

    always #10 clk = ~clk;

    // RECEIVER MODEL
    real offset;      // differential output at code 32 without the sink, V
    real threshold;   // comparator offset, V

    function automatic real receiver_output(input real offset_v, input int code, input bit sink);
        return offset_v + (code - 32) * STEP - (sink ? SINK : 0.0);
    endfunction

    // The comparator decides on the code present at the strobe's rising edge and its latch
    // holds the result. dec is unknown while cal is low, because cal powers the comparator.
    always @(posedge strobe) begin
        logic [5:0] code;
        logic       sink;
        code = dac;
        sink = cal;
        #2;
        if ($isunknown(code) || sink !== 1'b1) dec = 1'bx;
        else dec = receiver_output(offset, code, sink) > threshold;
    end

    always @(negedge cal) dec = 1'bx;

    // REFERENCE CODE
    // The largest code whose output with the sink is not above the threshold, or 0 if none.
    function automatic int reference_code(input real offset_v, input real threshold_v);
        int best = 0;
        for (int code = 0; code < 64; code++)
            if (!(receiver_output(offset_v, code, 1'b1) > threshold_v)) best = code;
        return best;
    endfunction

    function automatic logic [5:0] trial_code(input int final_code, input int bit_index);
        return 6'((final_code & ~((2 << bit_index) - 1)) | (1 << bit_index));
    endfunction

    // CHECKER STATE
    string   label;
    real     case_offset;
    real     case_threshold;
    bit      case_gain;          // gain_lo at the wake-up
    int      expected_code;
    bit      running;            // rst_n and en high, wake-up in progress
    int      edge_count;
    realtime start_time;
    realtime clk_rise_time;
    realtime reset_time;
    realtime on_time;
    realtime ready_time;
    int      strobes;
    int      failures;
    int      cases;
    int      wake_ups;
    bit [CHECK_COUNT-1:0] reported;

    // Each check fails at most once per case, with the first instance printed.
    function automatic void fail(input check_t check, input string message);
        if (!reported[check]) begin
            reported[check] = 1'b1;
            failures++;
            $display("fail: %s: %s", label, message);
        end
    endfunction

    // Icarus pads "low" to the width of "high" in a ternary of string literals.
    function automatic string clock_half(input bit high);
        if (high) return "high";
        return "low";
    endfunction

    function automatic string where_now();
        return $sformatf("%0.1f ns", $realtime);
    endfunction

    // WAVEFORM CHECK
    function automatic void compare_bit(input check_t check, input string name, input logic seen,
                                        input logic wanted, input string at);
        if (seen !== wanted)
            fail(check, $sformatf("%s is %b at %s, expected %b", name, seen, at, wanted));
    endfunction

    function automatic void compare_reset(input string at);
        if ({on, cal, fast, lo, strobe, dac, ready} !== {1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 6'd32, 1'b0})
            fail(CHECK_RESET, $sformatf("on cal fast lo strobe %b%b%b%b%b, dac %b, ready %b at %s, expected reset state",
                                        on, cal, fast, lo, strobe, dac, ready, at));
    endfunction

    function automatic void compare_edge(input int edge_index);
        logic       on_e, cal_e, fast_e, lo_e, strobe_e, ready_e;
        logic [5:0] dac_e;
        string      at;

        at       = $sformatf("edge %0d (%0.1f ns)", edge_index, $realtime);
        on_e     = edge_index >= ON_EDGE;
        ready_e  = edge_index >= READY_EDGE;
        cal_e    = on_e && !ready_e;
        fast_e   = edge_index < FAST_EDGE;
        lo_e     = on_e && case_gain;
        strobe_e = edge_index > SEARCH_EDGE && !ready_e && (edge_index - SEARCH_EDGE) % 2 == 1;
        if (ready_e) dac_e = 6'(expected_code);
        else if (edge_index <= SEARCH_EDGE) dac_e = 6'd32;
        else dac_e = trial_code(expected_code, 5 - (edge_index - SEARCH_EDGE) / 2);

        compare_bit(CHECK_ON, "on", on, on_e, at);
        compare_bit(CHECK_CAL, "cal", cal, cal_e, at);
        compare_bit(CHECK_FAST, "fast", fast, fast_e, at);
        compare_bit(CHECK_LO, "lo", lo, lo_e, at);
        compare_bit(CHECK_STROBE, "strobe", strobe, strobe_e, at);
        compare_bit(CHECK_READY, "ready", ready, ready_e, at);
        if (dac !== dac_e)
            fail(CHECK_DAC, $sformatf("dac is %b at %s, expected %b", dac, at, dac_e));
    endfunction

    always @(posedge clk) begin
        clk_rise_time = $realtime;
        if (running) edge_count++;
    end

    always @(negedge clk) begin
        if (running) compare_edge(edge_count);
        else compare_reset(where_now());
    end

    // EVENT CHECKS
    always @(on or cal or fast or lo or strobe or dac or ready) begin
        if (ready === 1'b1 && cal !== 1'b0)
            fail(CHECK_READY_CAL, $sformatf("ready is high with cal %b at %s", cal, where_now()));
        if ($realtime != clk_rise_time && $realtime != reset_time)
            fail(CHECK_OFF_EDGE, $sformatf("an output moved off a clock edge at %s", where_now()));
        if (!running && $realtime != reset_time)
            fail(CHECK_STILL, $sformatf("an output moved in reset at %s", where_now()));
    end

    // The clock gate only saves power, so no output shows it and the gated clock is watched.
    always @(posedge dut.clk_gated)
        if (en !== 1'b1)
            fail(CHECK_GATE, $sformatf("the internal clock rose with en low at %s", where_now()));

    always @(posedge on) if (running && on_time < 0) on_time = $realtime - start_time;
    always @(posedge ready) if (running && ready_time < 0) ready_time = $realtime - start_time;
    always @(posedge strobe) if (running) strobes++;

    // DRIVER
    // gain_lo is set here, with en low, and the case expects lo to follow it for the whole burst.
    task automatic arm(input string name, input real offset_v, input real threshold_v,
                       input bit gain = 1'b0);
        label          = name;
        if (gain) label = {name, ", low gain"};
        case_offset    = offset_v;
        case_threshold = threshold_v;
        case_gain      = gain;
        gain_lo        = gain;
        offset         = offset_v;
        threshold      = threshold_v;
        expected_code  = reference_code(offset_v, threshold_v);
        reported       = '0;
        cases++;
    endtask

    // Called at the instant the reset is released.
    task automatic begin_run();
        running    = 1'b1;
        edge_count = 0;
        start_time = $realtime;
        on_time    = -1.0;
        ready_time = -1.0;
        strobes    = 0;
        wake_ups++;
    endtask

    // Called at the instant the reset is asserted.
    task automatic abort_run();
        running    = 1'b0;
        reset_time = $realtime;
    endtask

    task automatic finish_run();
        real residual;
        bit  in_reach;

        if (dac !== 6'(expected_code))
            fail(CHECK_CODE, $sformatf("code %0d, expected %0d (offset %0.4f mV, threshold %0.4f mV)",
                                       dac, expected_code, case_offset * 1e3, case_threshold * 1e3));

        // Offsets past the reach end on code 0 or 63, which the code check covers.
        residual = case_offset + (int'(dac) - 32) * STEP - case_threshold;
        in_reach = case_offset - 32 * STEP - case_threshold <= HALF_STEP
                && case_offset + 31 * STEP - case_threshold > -HALF_STEP;
        if (in_reach && (residual > HALF_STEP || residual <= -HALF_STEP))
            fail(CHECK_RESIDUAL, $sformatf("residual %0.4f mV is not within half a step", residual * 1e3));

        if (strobes != 6)
            fail(CHECK_STROBES, $sformatf("%0d strobes, expected 6", strobes));

        if (on_time < ON_EARLIEST || on_time > ON_LATEST)
            fail(CHECK_ON_TIME, $sformatf("on rose %0.1f ns after the release, expected %0.0f to %0.0f ns",
                                          on_time, ON_EARLIEST, ON_LATEST));

        if (ready_time < READY_EARLIEST || ready_time > READY_LATEST)
            fail(CHECK_READY_TIME, $sformatf("ready rose %0.1f ns after the release, expected %0.0f to %0.0f ns",
                                             ready_time, READY_EARLIEST, READY_LATEST));
    endtask

    // Raise en a given time into the low or the high half of the clock.
    task automatic raise_en(input bit clock_high, input real delay);
        if (clock_high) @(posedge clk);
        else @(negedge clk);
        #(delay);
        begin_run();
        if (clock_high) edge_count = 1;  // the short first gated pulse counts as an edge
        en = 1'b1;
    endtask

    task automatic drop_en(input bit clock_high, input real delay);
        if (clock_high) @(posedge clk);
        else @(negedge clk);
        #(delay);
        abort_run();
        en = 1'b0;
        #1 compare_reset($sformatf("1 ns after en fell (%s)", where_now()));
    endtask

    task automatic pulse_rst_n(input real width);
        abort_run();
        rst_n = 1'b0;
        #1 compare_reset($sformatf("1 ns after rst_n fell (%s)", where_now()));
        #(width - 1.0);
        begin_run();
        rst_n = 1'b1;
    endtask

    // The end of a checked wake-up: ready and six cycles more, then en low for three.
    task automatic end_wake_up();
        repeat (READY_EDGE + 6) @(posedge clk);
        finish_run();
        drop_en(1'b0, 3.0);
        repeat (3) @(posedge clk);
    endtask

    // rst_n low for four cycles while en is low.
    task automatic reset_with_en_low();
        abort_run();
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        @(negedge clk) #3.0;
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
    endtask

    // One wake-up checked from en rising to en falling, then a few cycles with en low.
    task automatic wake_up(input string name, input real offset_v, input real threshold_v,
                           input bit clock_high, input real delay, input int hold, input int idle,
                           input bit gain = 1'b0);
        arm(name, offset_v, threshold_v, gain);
        raise_en(clock_high, delay);
        repeat (READY_EDGE + hold) @(posedge clk);
        finish_run();
        drop_en(cases % 2 == 1, 1.5 + (cases % 7));
        repeat (idle) @(posedge clk);
    endtask

    // Every other pair of cases runs in low gain, which must not change the search.
    task automatic plain_case(input string name, input real offset_v, input real threshold_v);
        wake_up(name, offset_v, threshold_v, 1'b0, 1.0 + (cases % 9), 4 + cases % 5, 2 + cases % 3,
                cases % 4 >= 2);
    endtask

    // GAIN_LO DRIVERS
    // Toggles gain_lo at uneven spacings from the rise of on until en falls. Some changes land
    // on rising clk edges.
    task automatic toggle_while_on();
        int index = 0;
        @(posedge on);
        while (running) begin
            gain_lo = ~gain_lo;
            #(index % 4 == 3 ? 20.0 : 3.0 + 4.0 * (index % 4));
            index++;
        end
    endtask

    // Toggles gain_lo with en low, then leaves the case's value 1 ns before en rises.
    task automatic toggle_in_power_down(input bit clock_high, input real delay);
        for (int index = 0; index < 9; index++) begin
            #(3.0 + 4.0 * (index % 4));
            gain_lo = ~gain_lo;
        end
        fork
            raise_en(clock_high, delay);
            begin
                if (clock_high) @(posedge clk);
                else @(negedge clk);
                #(delay - 1.0);
                gain_lo = case_gain;
            end
        join
    endtask

    // CASES
    int    seed = 7;
    int    microvolts;
    real   boundary;
    real   comparator;
    string tag;

    initial begin
        rst_n      = 1'b1;
        en         = 1'b0;
        gain_lo    = 1'b1;
        dec        = 1'bx;
        label      = "power-up";
        reset_time = 0.0;
        repeat (5) @(posedge clk);

        // Spread across the reach and past both ends
        for (int index = 0; index <= 40; index++)
            plain_case($sformatf("sweep %0.2f mV", -90.0 + 4.5 * index), (-90.0 + 4.5 * index) * 1e-3, 0.0);
        plain_case("offset +80 mV", 80.0e-3, 0.0);
        plain_case("offset -80 mV", -80.0e-3, 0.0);

        // Both sides of every code boundary
        for (int code = 0; code < 64; code++) begin
            boundary = SINK - (code - 32) * STEP;
            plain_case($sformatf("code %0d boundary +5 uV", code), boundary + MARGIN, 0.0);
            plain_case($sformatf("code %0d boundary -5 uV", code), boundary - MARGIN, 0.0);
        end

        // Random offsets, fixed seed
        for (int index = 0; index < 40; index++) begin
            microvolts = $dist_uniform(seed, -85000, 85000);
            plain_case($sformatf("random %0d uV", microvolts), microvolts * 1e-6, 0.0);
        end

        // Comparator offset
        for (int side = 0; side < 2; side++) begin
            comparator = side ? -3.1e-3 : 2.0e-3;
            tag = $sformatf("threshold %0.1f mV", comparator * 1e3);
            boundary = comparator + SINK - (40 - 32) * STEP;
            plain_case({tag, ", offset 0"}, 0.0, comparator);
            plain_case({tag, ", offset 10.3 mV"}, 10.3e-3, comparator);
            plain_case({tag, ", offset -37.1 mV"}, -37.1e-3, comparator);
            plain_case({tag, ", code 40 boundary +5 uV"}, boundary + MARGIN, comparator);
            plain_case({tag, ", code 40 boundary -5 uV"}, boundary - MARGIN, comparator);
        end

        // en rising while clk is high
        for (int index = 0; index < 4; index++)
            wake_up($sformatf("en rising %0.1f ns into clk high", 1.0 + 2.5 * index), (7.7 - 11.0 * index) * 1e-3, 0.0,
                    1'b1, 1.0 + 2.5 * index, 5, 3);

        // Code held for a long time
        wake_up("hold for 400 cycles", 21.9e-3, 0.0, 1'b0, 4.0, 400, 3);

        // en low for many cycles with the clock running
        wake_up("en low for 60 cycles", -12.6e-3, 0.0, 1'b0, 6.0, 5, 60);

        // Saturated ends in turn, with 4 ns of en low between them
        arm("second wake-up, code 63 first", -95.0e-3, 0.0);
        raise_en(1'b0, 2.0);
        repeat (READY_EDGE + 5) @(posedge clk);
        finish_run();
        drop_en(1'b0, 2.0);
        #3.0;
        arm("second wake-up, code 0 after 4 ns low", 95.0e-3, 0.0);
        begin_run();
        en = 1'b1;
        repeat (READY_EDGE + 5) @(posedge clk);
        finish_run();
        drop_en(1'b0, 3.0);
        repeat (3) @(posedge clk);

        // rst_n in the middle of the search
        for (int index = 0; index < 3; index++) begin
            arm($sformatf("rst_n low at search edge %0d", 2 + 3 * index), (30.1 - 27.3 * index) * 1e-3, 0.0);
            raise_en(1'b0, 5.0);
            repeat (SEARCH_EDGE + 2 + 3 * index) @(posedge clk);
            #(3.0 + index);
            pulse_rst_n(4.0 + 17.0 * index);
            end_wake_up();
        end

        // en low in the middle of the search
        arm("en low in the search", -41.3e-3, 0.0);
        raise_en(1'b0, 3.0);
        repeat (SEARCH_EDGE + 7) @(posedge clk);
        drop_en(1'b1, 4.0);
        repeat (2) @(posedge clk);
        raise_en(1'b0, 7.0);
        end_wake_up();

        // rst_n low while en is low
        arm("rst_n low while en is low", 3.3e-3, 0.0);
        reset_with_en_low();
        raise_en(1'b0, 3.0);
        end_wake_up();

        // GAIN STEP
        // gain_lo taken at the wake-up, en rising in either half of the clock
        for (int index = 0; index < 4; index++)
            wake_up($sformatf("gain at the wake-up, en rising in clk %s", clock_half(index % 2 == 1)),
                    (17.3 - 9.1 * index) * 1e-3, 0.0, index % 2 == 1, 2.0 + index, 6, 3, index >= 2);
        wake_up("gain held for 400 cycles", -8.4e-3, 0.0, 1'b0, 3.0, 400, 3, 1'b1);

        // gain_lo toggling while en is high
        for (int index = 0; index < 4; index++)
            fork
                wake_up($sformatf("gain_lo toggling while en is high, en rising in clk %s",
                                  clock_half(index % 2 == 1)),
                        (-23.6 + 14.2 * index) * 1e-3, 0.0, index % 2 == 1, 1.5 + 2.0 * index, 40, 3,
                        index < 2);
                toggle_while_on();
            join

        // gain_lo toggling during power-down
        for (int index = 0; index < 4; index++) begin
            arm($sformatf("gain_lo toggled in power-down, en rising in clk %s", clock_half(index % 2 == 1)),
                (5.9 - 12.5 * index) * 1e-3, 0.0, index == 1 || index == 2);
            toggle_in_power_down(index % 2 == 1, 2.0 + index);
            repeat (READY_EDGE + 5) @(posedge clk);
            finish_run();
            drop_en(1'b0, 2.0 + index);
            repeat (4) @(posedge clk);
        end

        // At the short first pulse the first synchroniser flop and the gain flop race, and
        // the case where only sync[0] takes the edge is forced here.
        arm("gain flop misses the short first pulse", 12.2e-3, 0.0, 1'b1);
        @(posedge clk);
        #2.0;
        begin_run();
        edge_count = 1;
        force dut.gain_sample = 1'b0;
        en = 1'b1;
        #1 release dut.gain_sample;
        repeat (READY_EDGE + 5) @(posedge clk);
        finish_run();
        drop_en(1'b0, 2.0);
        repeat (3) @(posedge clk);

        // Reset to high gain, rst_n pulsed in low gain and then low with gain_lo high in power-down
        arm("rst_n low in low gain", -30.8e-3, 0.0, 1'b1);
        raise_en(1'b0, 4.0);
        repeat (SEARCH_EDGE + 5) @(posedge clk);
        #3.0;
        pulse_rst_n(13.0);
        repeat (READY_EDGE + 6) @(posedge clk);
        finish_run();
        drop_en(1'b1, 3.0);
        repeat (30) @(posedge clk);
        arm("rst_n low while en is low and gain_lo high", 26.4e-3, 0.0, 1'b1);
        reset_with_en_low();
        raise_en(1'b1, 5.0);
        end_wake_up();

        label = "summary";
        $display("logic: %0d cases, %0d wake-ups", cases, wake_ups);
        if (cases == 0 || wake_ups == 0) begin
            failures++;
            $display("fail: no case ran");
        end
        $display("failures = %0d", failures);
        $finish;
    end

    // WATCHDOG
    initial begin
        #10ms;
        $display("fail: the bench did not end within 10 ms of simulated time");
        $fatal(1);
    end

endmodule
