`timescale 1ns / 1ps

// Icarus 13 takes real ports directly (input real, output real), so no $realtobits is needed
module algshuntvga_model #(
    parameter real   STEP = 1e-12,
    parameter string DEFAULT_PARAMS = ""
) (
    input  real  emf,
    input  logic g1,
    input  logic g0,
    input  logic bias_on,
    // boost acts through bias_tau_ns alone
    input  logic boost,
    input  logic clamp,
    output real  outp,
    output real  outn
);

    localparam real PI = 3.14159265358979323846;
    localparam int  USED = 22;

    string names[USED] = '{"gain_db_0", "gain_db_1", "gain_db_2", "gain_db_3",
                           "zero_ghz_0", "zero_ghz_1", "zero_ghz_2", "zero_ghz_3",
                           "pole1_ghz_0", "pole1_ghz_1", "pole1_ghz_2", "pole1_ghz_3",
                           "pole2_ghz_0", "pole2_ghz_1", "pole2_ghz_2", "pole2_ghz_3",
                           "clamp_db", "vsat_v", "noise_nv", "bias_tau_ns", "out_cm_v", "out_pd_v"};

    real gain_db[4];
    real zero_ghz[4];
    real pole1_ghz[4];
    real pole2_ghz[4];
    real clamp_db;
    real vsat_v;
    real noise_nv;
    real bias_tau_ns;
    real out_cm_v;
    real out_pd_v;

    // per code: gain, y = feed_now * x + feed_last * x_last + back * y_last for the zero and
    // first pole, and y = feed * (x + x_last) + back * y_last for the second pole
    real gain[4];
    real feed_now[4], feed_last[4], back1[4];
    real feed2[4], back2[4];
    bit  usable[4];
    real clamp_gain;
    real noise_sigma;

    real input_last, pole1_out, pole2_out;
    real bias_left;
    real bias_decay;
    bit  biased = 0;
    bit  inputs_known = 0;
    int  code;

    int  noise_seed = 1;
    real noise_state;
    real spare;
    bit  spare_ready;

    // parameter file

    function automatic bit is_number(input string text);
        int  index = 0;
        int  digits = 0;
        int  exponent_digits = 0;
        if (index < text.len() && (text[index] == "+" || text[index] == "-"))
            index++;
        while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
            index++;
            digits++;
        end
        if (index < text.len() && text[index] == ".") begin
            index++;
            while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
                index++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (index < text.len() && (text[index] == "e" || text[index] == "E")) begin
            index++;
            if (index < text.len() && (text[index] == "+" || text[index] == "-"))
                index++;
            while (index < text.len() && text[index] >= "0" && text[index] <= "9") begin
                index++;
                exponent_digits++;
            end
            if (exponent_digits == 0)
                return 0;
        end
        return index == text.len();
    endfunction

    function automatic int name_index(input string name);
        for (int index = 0; index < USED; index++)
            if (names[index] == name)
                return index;
        return -1;
    endfunction

    task automatic read_parameters(input string path);
        int    file;
        int    line_number = 0;
        int    fields;
        int    index;
        string line, name, text, rest;
        real   value;
        real   values[USED];
        bit    seen[USED];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open parameter file %s", path);

        while ($fgets(line, file) > 0) begin
            line_number++;
            name = "";
            fields = $sscanf(line, "%s %s %s", name, text, rest);
            if (fields <= 0 || name[0] == "#")
                continue;
            if (fields != 2 || !is_number(text) || $sscanf(text, "%f", value) != 1)
                $fatal(1, "model: %s line %0d is not a name and a number: %s", path, line_number, line);
            index = name_index(name);
            if (index < 0)
                $fatal(1, "model: %s line %0d names an unknown parameter %s", path, line_number, name);
            if (seen[index])
                $fatal(1, "model: %s line %0d gives %s a second time", path, line_number, name);
            values[index] = value;
            seen[index] = 1;
        end
        $fclose(file);

        for (int i = 0; i < USED; i++)
            if (!seen[i])
                $fatal(1, "model: %s does not give %s", path, names[i]);

        for (int code = 0; code < 4; code++) begin
            gain_db[code]   = values[code];
            zero_ghz[code]  = values[4 + code];
            pole1_ghz[code] = values[8 + code];
            pole2_ghz[code] = values[12 + code];
        end
        clamp_db    = values[16];
        vsat_v      = values[17];
        noise_nv    = values[18];
        bias_tau_ns = values[19];
        out_cm_v    = values[20];
        out_pd_v    = values[21];
    endtask

    // coefficients

    // bilinear transform of 1 / (1 + s / wp), pre-warped at wp; the zero shares the first
    // pole's warp, (1 + s / wz) / (1 + s / wp)
    function automatic real warp(input real pole_ghz);
        return 1.0 / $tan(PI * pole_ghz * 1e9 * STEP);
    endfunction

    task automatic derive;
        real warp1, warp2, zero_warp;
        for (int code = 0; code < 4; code++) begin
            if (pole1_ghz[code] <= 0 || pole2_ghz[code] <= 0 || zero_ghz[code] <= 0)
                $fatal(1, "model: the poles and the zero of code %0d must be positive", code);

            // a code whose pole lies beyond half the step rate stops the run only once it is used
            usable[code] = pole1_ghz[code] * 1e9 * STEP < 0.5 && pole2_ghz[code] * 1e9 * STEP < 0.5;
            if (!usable[code])
                continue;

            gain[code] = 10.0 ** (gain_db[code] / 20.0) / 2.0;
            warp1 = warp(pole1_ghz[code]);
            warp2 = warp(pole2_ghz[code]);
            zero_warp = warp1 * pole1_ghz[code] / zero_ghz[code];
            feed_now[code]  = (1.0 + zero_warp) / (1.0 + warp1);
            feed_last[code] = (1.0 - zero_warp) / (1.0 + warp1);
            back1[code] = (warp1 - 1.0) / (warp1 + 1.0);
            feed2[code] = 1.0 / (1.0 + warp2);
            back2[code] = (warp2 - 1.0) / (warp2 + 1.0);
        end
        if (vsat_v <= 0 || bias_tau_ns <= 0 || noise_nv < 0)
            $fatal(1, "model: vsat_v and bias_tau_ns must be positive and noise_nv not negative");
        clamp_gain  = 10.0 ** (clamp_db / 20.0);
        noise_sigma = noise_nv * 1e-9 * $sqrt(1.0 / (2.0 * STEP));
        bias_decay  = $exp(-STEP * 1e9 / bias_tau_ns);
    endtask

    // signal path

    task automatic power_down;
        input_last = 0;
        pole1_out  = 0;
        pole2_out  = 0;
        outp = out_pd_v;
        outn = out_pd_v;
    endtask

    // the noise is drawn inline, two values at a time, because a function call
    // costs about as much in vvp as the rest of the step
    task advance;
        real input_now, pole1_now, envelope, linear, differential, common, noise, radius, angle;

        // power_down has run on the falling edge of bias_on
        if (!biased)
            return;
        if (!inputs_known)
            $fatal(1, "model: gain code %b%b or clamp %b unknown while biased", g1, g0, clamp);
        if (!usable[code])
            $fatal(1, "model: code %0d has a pole beyond half the rate of the %g ps step", code, STEP * 1e12);

        // gaussian noise, box-muller on the minimal standard generator (Park and Miller)
        if (spare_ready) begin
            noise = spare;
            spare_ready = 0;
        end else begin
            noise_state = 16807.0 * noise_state;
            noise_state = noise_state - 2147483647.0 * $floor(noise_state / 2147483647.0);
            radius = $sqrt(-2.0 * $ln(noise_state / 2147483647.0));
            noise_state = 16807.0 * noise_state;
            noise_state = noise_state - 2147483647.0 * $floor(noise_state / 2147483647.0);
            angle = 2.0 * PI * noise_state / 2147483647.0;
            noise = radius * $cos(angle);
            spare = radius * $sin(angle);
            spare_ready = 1;
        end

        // gain, zero and poles
        input_now = (emf + noise_sigma * noise) * gain[code];
        pole1_now = feed_now[code] * input_now + feed_last[code] * input_last + back1[code] * pole1_out;
        pole2_out = feed2[code] * (pole1_now + pole1_out) + back2[code] * pole2_out;
        input_last = input_now;
        pole1_out = pole1_now;

        // bias envelope, clamp and compression
        bias_left = bias_left * bias_decay;
        envelope = 1.0 - bias_left;
        linear = pole2_out * envelope * (clamp ? clamp_gain : 1.0);
        differential = vsat_v * $tanh(linear / vsat_v);
        common = out_pd_v + (out_cm_v - out_pd_v) * envelope;

        outp = common + differential / 2.0;
        outn = common - differential / 2.0;
    endtask

    initial begin
        string path;
        path = DEFAULT_PARAMS;
        void'($value$plusargs("params=%s", path));
        void'($value$plusargs("seed=%d", noise_seed));
        noise_state = 1.0 + (noise_seed < 0 ? -noise_seed : noise_seed) % 2147483646;
        if (path == "")
            $fatal(1, "model: no parameter file, give +params=FILE");
        read_parameters(path);
        derive();
        power_down();
        forever begin
            #(STEP * 1e9);
            advance();
        end
    end

    always_comb
        biased = bias_on === 1'b1;

    // 1 - exp(-t / bias_tau_ns) from the rising edge of bias_on, one step at a time
    always @(posedge bias_on)
        bias_left = 1.0;

    always_comb begin
        inputs_known = (^{g1, g0, clamp}) !== 1'bx;
        code = {g1, g0};
    end

    always @(negedge bias_on)
        power_down();

endmodule
