`timescale 1ns / 1ps

module logic_tb;

    // the model runs at 10 ps here, so that 1,000 wake-ups take under a minute in vvp
    localparam real STEP = 10e-12;
    localparam real STEP_NS = STEP * 1e9;
    localparam real PI = 3.14159265358979323846;

    localparam real CLOCK_PERIOD = 5.0;
    localparam real CLOCK_EDGE = 0.05;
    localparam real VDDL = 1.2;
    localparam int  BOOST_EDGE = 4;
    localparam int  READY_EDGE = 12;

    // pd falling from SETUP before to HOLD after a rising clk edge may or may not be
    // seen on that edge: the clock gate's setup and the reset recovery and removal of
    // sg13g2_dfrbp_1 reach 0.8 ns before and 0.03 ns after the edge in the slow Liberty
    localparam real SETUP = 0.8;
    localparam real HOLD = 0.1;

    localparam real SETTLE = 0.1;
    localparam real AT_ONCE = 0.001;

    localparam real TONE_PERIOD = 1.0;
    localparam int  SAMPLES = 100;
    localparam real AMPLITUDE = 0.01;
    localparam bit [1:0] CODE_BITS = 2'b11;
    localparam real WAKE_LIMIT = 100.0;
    localparam real OBSERVE = 105.0;
    localparam real SETTLED_DB = 1.0;

    localparam int  WAKES = 1000;
    localparam int  WINDOWS = 200000;
    localparam int  SHOWN = 20;

    // clock, pd and the two halves of the macro

    real  clock_voltage = 0.0;
    logic clk;
    logic pd;
    logic bias_on, boost, clamp, ready;
    real  emf = 0.0;
    real  outp, outn;

    bit   stop_request = 0;
    bit   stop_level;
    bit   clock_stopped = 0;

    assign clk = clock_voltage > VDDL / 2;

    sequencer sequencer (
        .clk    (clk),
        .pd     (pd),
        .bias_on(bias_on),
        .boost  (boost),
        .clamp  (clamp),
        .ready  (ready)
    );

    algshuntvga_model #(.STEP(STEP), .DEFAULT_PARAMS("model/tt.params")) model (
        .emf    (emf),
        .g1     (CODE_BITS[1]),
        .g0     (CODE_BITS[0]),
        .bias_on(bias_on),
        .boost  (boost),
        .clamp  (clamp),
        .outp   (outp),
        .outn   (outn)
    );

    // clock with linear edges, held at stop_level on request
    task automatic clock_edge(input real from, input real to);
        int steps = int'(CLOCK_EDGE / STEP_NS);
        for (int i = 1; i <= steps; i++) begin
            #(STEP_NS);
            clock_voltage = from + (to - from) * i / steps;
        end
    endtask

    task automatic hold_if_stopped(input bit level);
        if (stop_request && stop_level == level) begin
            clock_stopped = 1;
            wait (!stop_request);
            clock_stopped = 0;
        end
    endtask

    initial
        forever begin
            #(CLOCK_PERIOD / 2 - CLOCK_EDGE);
            hold_if_stopped(0);
            clock_edge(0.0, VDDL);
            #(CLOCK_PERIOD / 2 - CLOCK_EDGE);
            hold_if_stopped(1);
            clock_edge(VDDL, 0.0);
        end

    // 1 GHz tone and its amplitude over each whole cycle
    // the samples sit half a step after the model's, so that neither reads the other's update

    real amplitudes[];
    real sine, cosine;
    real output_sine = 0, output_cosine = 0;
    real first_sine, first_cosine, rotate_sine, rotate_cosine;

    bit  tone_on = 0;

    initial begin
        real next_sine;
        amplitudes = new[WINDOWS];
        rotate_sine = $sin(2.0 * PI * STEP_NS / TONE_PERIOD);
        rotate_cosine = $cos(2.0 * PI * STEP_NS / TONE_PERIOD);
        first_sine = $sin(PI * STEP_NS / TONE_PERIOD);
        first_cosine = $cos(PI * STEP_NS / TONE_PERIOD);
        forever begin
            // the tone runs only while a wake-up is judged, and starts with a whole cycle
            emf = 0.0;
            wait (tone_on);
            #($ceil($realtime / TONE_PERIOD) * TONE_PERIOD - $realtime + STEP_NS / 2);
            while (tone_on) begin
                emf = AMPLITUDE * sine;
                output_sine += (outp - outn) * sine;
                output_cosine += (outp - outn) * cosine;
                next_sine = sine * rotate_cosine + cosine * rotate_sine;
                cosine = cosine * rotate_cosine - sine * rotate_sine;
                sine = next_sine;
                #(STEP_NS);
            end
        end
    end

    // window k holds the cycle from k to k + 1 ns
    initial begin
        int window;
        window = 0;
        forever begin
            #(TONE_PERIOD);
            if (window >= WINDOWS)
                $fatal(1, "logic_tb: more than %0d tone cycles", WINDOWS);
            amplitudes[window] = 2.0 / SAMPLES * $sqrt(output_sine * output_sine + output_cosine * output_cosine);
            window++;
            output_sine = 0;
            output_cosine = 0;
            sine = first_sine;
            cosine = first_cosine;
        end
    end

    function automatic real level_db(input int window, input real reference);
        return 20.0 * $log10(amplitudes[window] / reference);
    endfunction

    // misses, at most one of each kind per wake-up

    int  boost_misses = 0;
    int  ready_misses = 0;
    int  settle_misses = 0;
    int  power_down_misses = 0;
    int  stopped_misses = 0;
    int  shown = 0;

    bit  boost_missed, ready_missed, settle_missed, power_down_missed, stopped_missed;
    bit  [2:0] boost_offsets, ready_offsets;
    int  boost_changes, clamp_changes, ready_changes, bias_changes;
    bit  counting = 0;
    int  clock_edges = 0;
    int  fall_edges;

    real final_amplitude = 0;
    real longest_settling = 0;
    int  window_wakes = 0;
    int  settle_wakes = 0;
    int  aborted_wakes = 0;
    int  seed = 1;

    task automatic report(input string what);
        if (shown < SHOWN)
            $display("%t: %s (bias_on %b boost %b clamp %b ready %b, outp %.4f outn %.4f)",
                     $realtime, what, bias_on, boost, clamp, ready, outp, outn);
        shown++;
    endtask

    // rising clk edges, counted apart from the checks so that none is lost to a race
    always @(posedge clk)
        clock_edges++;

    always @(boost)
        if (counting) boost_changes++;
    always @(clamp)
        if (counting) clamp_changes++;
    always @(ready)
        if (counting) ready_changes++;
    always @(bias_on)
        if (counting) bias_changes++;

    // whole picoseconds from 0 to limit
    function automatic real random_delay(input real limit);
        return limit > 0 ? $dist_uniform(seed, 0, int'(limit * 1000)) / 1000.0 : 0.0;
    endfunction

    // offsets bit 0, 1, 2 stand for an edge count one low, exact and one high
    function automatic bit [2:0] edge_offsets(input real phase);
        edge_offsets = 3'b010;
        if (phase <= HOLD)
            edge_offsets[2] = 1;
        if (phase >= CLOCK_PERIOD - SETUP)
            edge_offsets[0] = 1;
    endfunction

    task automatic check_sequence(input int edges, input string name);
        int count;
        for (int offset = -1; offset <= 1; offset++) begin
            count = edges + offset;
            if (boost_offsets[offset + 1] && (bias_on !== 1'b1 || boost !== (count < BOOST_EDGE)))
                boost_offsets[offset + 1] = 0;
            if (ready_offsets[offset + 1] && (clamp !== (count < READY_EDGE) || ready !== (count >= READY_EDGE)))
                ready_offsets[offset + 1] = 0;
        end
        if (boost_offsets == 0 && !boost_missed) begin
            boost_missed = 1;
            report($sformatf("%s: bias_on or boost wrong after edge %0d", name, edges));
        end
        if (ready_offsets == 0 && !ready_missed) begin
            ready_missed = 1;
            report($sformatf("%s: clamp or ready wrong after edge %0d", name, edges));
        end
    endtask

    task automatic check_power_down(input string name);
        if ({bias_on, boost, clamp, ready} !== 4'b0010 || outp != model.out_pd_v || outn != model.out_pd_v) begin
            if (!power_down_missed)
                report({name, ": not in the power-down state"});
            power_down_missed = 1;
        end
    endtask

    task automatic start_wake;
        boost_missed = 0;
        ready_missed = 0;
        settle_missed = 0;
        power_down_missed = 0;
        stopped_missed = 0;
    endtask

    task automatic end_wake;
        boost_misses += boost_missed;
        ready_misses += ready_missed;
        settle_misses += settle_missed;
        power_down_misses += power_down_missed;
        stopped_misses += stopped_missed;
    endtask

    // pd falls and the changes of the outputs are counted from then on
    task automatic fall(input string name, output real fall_time);
        check_power_down({name, ", before PD falls"});
        pd = 1'b0;
        fall_time = $realtime;
        fall_edges = clock_edges;
        #(AT_ONCE);
        check_sequence(0, {name, ", as PD falls"});
        boost_changes = 0;
        clamp_changes = 0;
        ready_changes = 0;
        bias_changes = 0;
        counting = 1;
    endtask

    // pd rises after delay, then stays high for edges rising edges
    task automatic rise(input string name, input real delay, input int edges);
        #(delay);
        counting = 0;
        if ((bias_changes != 0 || boost_changes > 1) && !boost_missed) begin
            boost_missed = 1;
            report($sformatf("%s: bias_on changed %0d times, boost %0d times", name, bias_changes, boost_changes));
        end
        if ((clamp_changes > 1 || ready_changes > 1) && !ready_missed) begin
            ready_missed = 1;
            report($sformatf("%s: clamp changed %0d times, ready %0d times", name, clamp_changes, ready_changes));
        end
        if ((boost_offsets & ready_offsets) == 0 && !boost_missed && !ready_missed) begin
            ready_missed = 1;
            report({name, ": boost and ready counted from different edges"});
        end
        pd = 1'b1;
        #(AT_ONCE);
        check_power_down({name, ", as PD rises"});
        repeat (edges) begin
            @(posedge clk);
            #(SETTLE);
            check_power_down({name, ", PD high"});
        end
    endtask

    // the first whole cycle after PD falls from which every cycle up to last stays within SETTLED_DB
    function automatic real settling(input real fall_time, input int last);
        int first = int'($ceil(fall_time));
        int from = last + 1;
        for (int window = last; window >= first; window--) begin
            if (!(amplitudes[window] > 0) || level_db(window, final_amplitude) > SETTLED_DB
                || level_db(window, final_amplitude) < -SETTLED_DB)
                break;
            from = window;
        end
        return from > last ? -1.0 : from - fall_time;
    endfunction

    // pd falls phase ns after a rising edge and rises again after edge abort_edge, or after
    // the first edge past observe ns where observe is given, or else once ready must be high
    task automatic wake(input string name, input real phase, input real observe, input int abort_edge);
        real fall_time, settled;
        int  edges = 0;
        int  last;

        start_wake();
        tone_on = observe > 0;
        @(posedge clk);
        #(phase);
        boost_offsets = edge_offsets(phase);
        ready_offsets = boost_offsets;
        fall(name, fall_time);

        if (abort_edge == 0) begin
            rise(name, random_delay(CLOCK_PERIOD - SETTLE - phase), $dist_uniform(seed, 1, 3));
            end_wake();
            return;
        end

        while (abort_edge > 0 ? edges < abort_edge
               : observe > 0 ? $realtime < fall_time + observe
               : edges < READY_EDGE + (boost_offsets[0] ? 1 : 0)) begin
            @(posedge clk);
            #(SETTLE);
            edges = clock_edges - fall_edges;
            check_sequence(edges, $sformatf("%s, edge %0d", name, edges));
        end

        if (observe > 0) begin
            last = int'($ceil($realtime)) - 2;
            if (final_amplitude == 0) begin
                for (int window = last - 99; window <= last; window++)
                    final_amplitude += amplitudes[window] / 100;
                if (!(final_amplitude > 0))
                    $fatal(1, "logic_tb: no output after the reference wake-up");
            end
            settled = settling(fall_time, last);
            if (settled < 0 || settled > WAKE_LIMIT) begin
                settle_missed = 1;
                report($sformatf("%s: output within %g dB of its final amplitude only %.1f ns after PD fell",
                                 name, SETTLED_DB, settled));
            end
            if (settled > longest_settling)
                longest_settling = settled;
            settle_wakes++;
            tone_on = 0;
        end

        rise(name, random_delay(CLOCK_PERIOD - 2 * SETTLE), $dist_uniform(seed, 1, 3));
        end_wake();
    endtask

    // clk held at level while PD falls, then restarted
    task automatic stopped_wake(input bit level);
        string name = $sformatf("clock stopped %0d", level);
        real   fall_time, clamped;
        int    edges = 0;

        start_wake();
        tone_on = 1;
        stop_level = level;
        stop_request = 1;
        wait (clock_stopped);
        #(CLOCK_PERIOD / 4);
        boost_offsets = 3'b010;
        ready_offsets = 3'b010;
        fall(name, fall_time);

        repeat (30) begin
            #(CLOCK_PERIOD);
            check_sequence(0, name);
        end
        // a miss while stopped is the stopped clock's, and the restart is judged afresh
        if (boost_missed || ready_missed)
            stopped_missed = 1;
        boost_missed = 0;
        ready_missed = 0;
        boost_offsets = 3'b010;
        ready_offsets = 3'b010;

        // ten time constants of bias, clamp on
        clamped = final_amplitude * 10.0 ** (model.clamp_db / 20.0);
        for (int window = int'($ceil(fall_time + 10 * model.bias_tau_ns)); window < int'($floor($realtime)) - 1;
             window++)
            if (!(amplitudes[window] > 0) || level_db(window, clamped) > SETTLED_DB
                || level_db(window, clamped) < -SETTLED_DB) begin
                if (!stopped_missed)
                    report($sformatf("%s: output %.2f dB from the clamped amplitude", name,
                                     amplitudes[window] > 0 ? level_db(window, clamped) : -999.0));
                stopped_missed = 1;
            end

        tone_on = 0;
        stop_request = 0;
        while (edges < READY_EDGE + 2) begin
            @(posedge clk);
            #(SETTLE);
            edges = clock_edges - fall_edges;
            check_sequence(edges, $sformatf("%s, edge %0d after restart", name, edges));
        end
        rise(name, 1.0, 2);
        end_wake();
    endtask

    initial begin
        real phase;
        int  abort_edge;
        int  failures;

        $timeformat(-9, 3, " ns", 0);
        void'($value$plusargs("seed=%d", seed));
        if (SAMPLES * STEP_NS != TONE_PERIOD)
            $fatal(1, "logic_tb: the tone period is not a whole number of model steps");

        pd = 1'bx;
        #(SETTLE);
        pd = 1'b1;
        repeat (2) @(posedge clk);

        // reference wake-up, held long enough to give the final amplitude
        wake("reference", 2.0, 300.0, -1);

        for (int index = 0; index < WAKES; index++) begin
            // every tenth phase inside the setup and hold window, the first exactly on the edge
            if (index % 10 == 0) begin
                phase = index == 0 ? 0.0 : $dist_uniform(seed, -int'(SETUP * 1000), int'(HOLD * 1000)) / 1000.0;
                if (phase < 0)
                    phase += CLOCK_PERIOD;
            end else
                phase = $dist_uniform(seed, 0, int'(CLOCK_PERIOD * 1000) - 1) / 1000.0;
            if (edge_offsets(phase) != 3'b010)
                window_wakes++;

            abort_edge = -1;
            if (index % 8 == 3) begin
                abort_edge = $dist_uniform(seed, 0, READY_EDGE + 1);
                aborted_wakes++;
            end
            wake($sformatf("wake %0d at phase %.3f ns", index, phase), phase,
                 index % 4 == 0 ? OBSERVE : 0.0, abort_edge);
        end

        stopped_wake(0);
        stopped_wake(1);

        failures = boost_misses + ready_misses + settle_misses + power_down_misses + stopped_misses;
        $display("* %0d wake-ups, %0d inside the setup and hold window, %0d aborted, settling judged on %0d, longest %.1f ns",
                 WAKES, window_wakes, aborted_wakes, settle_wakes, longest_settling);
        $display("* final amplitude %.4f V, misses: boost %0d, clamp and ready %0d, settling %0d, power-down %0d, stopped clock %0d",
                 final_amplitude, boost_misses, ready_misses, settle_misses, power_down_misses, stopped_misses);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
