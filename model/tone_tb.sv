`timescale 1ns / 1ps

module tone_tb;

    localparam real STEP = 1e-12;
    localparam real PI = 3.14159265358979323846;
    localparam real CLOCK_PERIOD = 5.0;
    localparam real CLOCK_EDGE = 0.05;
    localparam real VDDL = 1.2;
    localparam real PD_FALL = 10.0;
    localparam real FIT_START = 120.0;
    localparam real STOP = 200.0;
    localparam real SETTLED_DB = 1.0;

    real frequency = 1e9;
    real amplitude = 0.01;
    int  code = 3;

    real clock_voltage = 0.0;
    logic clk;
    logic pd;
    logic bias_on, boost, clamp, ready;
    real emf = 0.0;
    real outp, outn;

    assign clk = clock_voltage > VDDL / 2;

    sequencer sequencer (
        .clk    (clk),
        .pd     (pd),
        .bias_on(bias_on),
        .boost  (boost),
        .clamp  (clamp),
        .ready  (ready)
    );

    algshuntvga_model #(.STEP(STEP)) model (
        .emf    (emf),
        .g1     (code[1]),
        .g0     (code[0]),
        .bias_on(bias_on),
        .boost  (boost),
        .clamp  (clamp),
        .outp   (outp),
        .outn   (outn)
    );

    // clock with linear edges
    task automatic clock_edge(input real from, input real to);
        int steps = int'(CLOCK_EDGE / (STEP * 1e9));
        for (int i = 1; i <= steps; i++) begin
            #(STEP * 1e9);
            clock_voltage = from + (to - from) * i / steps;
        end
    endtask

    initial
        forever begin
            #(CLOCK_PERIOD / 2 - CLOCK_EDGE);
            clock_edge(0.0, VDDL);
            #(CLOCK_PERIOD / 2 - CLOCK_EDGE);
            clock_edge(VDDL, 0.0);
        end

    // pd starts unknown, so that its rise resets the sequencer
    initial begin
        pd = 1'bx;
        #(STEP * 1e9);
        pd = 1'b1;
        #(PD_FALL - STEP * 1e9);
        pd = 1'b0;
    end

    // least-squares sums of each whole cycle
    real sine_sine[], cosine_cosine[], sine_cosine[], output_sine[], output_cosine[];

    function automatic real cycle_amplitude(input real ss, input real cc, input real sc, input real vs,
                                            input real vc);
        real determinant, in_phase, quadrature;
        determinant = ss * cc - sc * sc;
        in_phase   = (vs * cc - vc * sc) / determinant;
        quadrature = (vc * ss - vs * sc) / determinant;
        return $sqrt(in_phase * in_phase + quadrature * quadrature);
    endfunction

    initial begin
        int  cycles, first_fit, last_fit, first_awake, settled_from, cycle;
        real time_s, phase, sine, cosine, differential;
        real ss, cc, sc, vs, vc, final_amplitude, gain_db;
        real amplitudes[];

        void'($value$plusargs("frequency=%f", frequency));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("code=%d", code));
        if (frequency <= 0 || amplitude <= 0 || code < 0 || code > 3)
            $fatal(1, "tone_tb: frequency and amplitude must be positive and code 0 to 3");

        // cycle k runs from k / frequency to (k + 1) / frequency
        cycles = int'($floor(STOP * 1e-9 * frequency));
        if (cycles < 2)
            $fatal(1, "tone_tb: %g Hz gives fewer than two whole cycles", frequency);
        sine_sine = new[cycles];
        cosine_cosine = new[cycles];
        sine_cosine = new[cycles];
        output_sine = new[cycles];
        output_cosine = new[cycles];
        for (int k = 0; k < cycles; k++) begin
            sine_sine[k] = 0;
            cosine_cosine[k] = 0;
            sine_cosine[k] = 0;
            output_sine[k] = 0;
            output_cosine[k] = 0;
        end

        // source and output samples
        while ($realtime < STOP) begin
            time_s = $realtime * 1e-9;
            phase = 2.0 * PI * frequency * time_s;
            sine = $sin(phase);
            cosine = $cos(phase);
            emf = amplitude * sine;
            cycle = int'($floor(frequency * time_s));
            if (cycle < cycles) begin
                differential = outp - outn;
                sine_sine[cycle] += sine * sine;
                cosine_cosine[cycle] += cosine * cosine;
                sine_cosine[cycle] += sine * cosine;
                output_sine[cycle] += differential * sine;
                output_cosine[cycle] += differential * cosine;
            end
            #(STEP * 1e9);
        end

        // gain over the whole cycles from FIT_START on
        first_fit = int'($ceil(FIT_START * 1e-9 * frequency));
        last_fit = cycles - 1;
        if (first_fit > last_fit)
            $fatal(1, "tone_tb: no whole cycle between %g and %g ns", FIT_START, STOP);
        ss = 0;
        cc = 0;
        sc = 0;
        vs = 0;
        vc = 0;
        for (int k = first_fit; k <= last_fit; k++) begin
            ss += sine_sine[k];
            cc += cosine_cosine[k];
            sc += sine_cosine[k];
            vs += output_sine[k];
            vc += output_cosine[k];
        end
        final_amplitude = cycle_amplitude(ss, cc, sc, vs, vc);
        if (!(final_amplitude > 0))
            $fatal(1, "tone_tb: no output at %g Hz", frequency);
        gain_db = 20.0 * $log10(2.0 * final_amplitude / amplitude);

        // wake-up: the first cycle after PD falls from which every cycle stays within SETTLED_DB
        first_awake = int'($ceil(PD_FALL * 1e-9 * frequency));
        amplitudes = new[cycles];
        for (int k = first_awake; k < cycles; k++)
            amplitudes[k] = cycle_amplitude(sine_sine[k], cosine_cosine[k], sine_cosine[k],
                                            output_sine[k], output_cosine[k]);
        settled_from = cycles;
        for (int k = cycles - 1; k >= first_awake; k--) begin
            if (!(amplitudes[k] > 0) || 20.0 * $log10(amplitudes[k] / final_amplitude) > SETTLED_DB
                || 20.0 * $log10(amplitudes[k] / final_amplitude) < -SETTLED_DB)
                break;
            settled_from = k;
        end
        if (settled_from == cycles)
            $fatal(1, "tone_tb: the last cycle is not within %g dB of the fitted amplitude", SETTLED_DB);

        $display("model_gain_db = %.6g", gain_db);
        $display("model_wake_ns = %.6g", settled_from / frequency * 1e9 - PD_FALL);
        $finish;
    end

endmodule
