`timescale 1ns / 1ps

module eye_tb;

    localparam real STEP = 1e-12;
    localparam real STEP_NS = STEP * 1e9;
    localparam real CLOCK_PERIOD = 5.0;
    localparam real CLOCK_EDGE = 0.05;
    localparam real VDDL = 1.2;
    localparam real PD_FALL = 10.0;
    localparam real RECORD_START = 150.0;
    localparam real UNIT_INTERVAL = 1.0 / 6.0;
    localparam int  BITS = 32767;
    localparam int  DECIMATION = 4;

    // linear source edges of 40 ps, centred on each bit boundary
    localparam real DATA_EDGE = 0.04;

    real  amplitude = 0.05;
    int   code = 3;
    int   seed = 1;
    string record;

    real  clock_voltage = 0.0;
    logic clk;
    logic pd;
    logic bias_on, boost, clamp, ready;
    real  emf = 0.0;
    real  outp, outn;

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
        int steps = int'(CLOCK_EDGE / STEP_NS);
        for (int i = 1; i <= steps; i++) begin
            #(STEP_NS);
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

    initial begin
        pd = 1'bx;
        #(STEP_NS);
        pd = 1'b1;
        #(PD_FALL - STEP_NS);
        pd = 1'b0;
    end

    // prbs15, x^15 + x^14 + 1
    logic [14:0] lfsr = '1;

    function automatic bit next_bit;
        next_bit = lfsr[14] ^ lfsr[13];
        lfsr = {lfsr[13:0], next_bit};
    endfunction

    initial begin
        int  file, boundary_index, samples, written, first_bit;
        bit  bit_now, bit_next;
        real now, boundary, start, stop;

        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("seed=%d", seed));
        if (!$value$plusargs("record=%s", record))
            $fatal(1, "eye_tb: no record file, give +record=FILE");
        if (amplitude <= 0 || code < 0 || code > 3)
            $fatal(1, "eye_tb: amplitude must be positive and code 0 to 3");
        file = $fopen(record, "w");
        if (file == 0)
            $fatal(1, "eye_tb: cannot write %s", record);

        // the record starts on the step nearest the first recorded bit's boundary
        first_bit = int'($ceil(RECORD_START / UNIT_INTERVAL));
        start = $floor(first_bit * UNIT_INTERVAL / STEP_NS + 0.5) * STEP_NS;
        stop = start + BITS * UNIT_INTERVAL;
        $fdisplay(file, "# eye record of model/eye_tb.sv, generated, do not edit");
        $fdisplay(file, "# code %0d", code);
        $fdisplay(file, "# amplitude_v %g", amplitude);
        $fdisplay(file, "# bits %0d", BITS);
        $fdisplay(file, "# ui_ps %.10g", UNIT_INTERVAL * 1e3);
        $fdisplay(file, "# pd_fall_ps %.10g", PD_FALL * 1e3);
        $fdisplay(file, "# edge_ps %.10g", DATA_EDGE * 1e3);
        $fdisplay(file, "# seed %0d", seed);
        $fdisplay(file, "# start_ps %.10g", start * 1e3);
        $fdisplay(file, "# step_ps %.10g", DECIMATION * STEP_NS * 1e3);
        $fdisplay(file, "# columns vdiff_v bit");

        // bit k is sent from k to k + 1 unit intervals, the emf crossing zero on each boundary
        bit_now = next_bit();
        bit_next = next_bit();
        boundary_index = 1;
        boundary = UNIT_INTERVAL;
        samples = 0;
        written = 0;
        while (1) begin
            now = $realtime;
            if (now >= boundary + DATA_EDGE / 2) begin
                bit_now = bit_next;
                bit_next = next_bit();
                boundary_index++;
                boundary = boundary_index * UNIT_INTERVAL;
            end
            if (now > boundary - DATA_EDGE / 2)
                emf = amplitude * ((bit_now ? 1.0 : -1.0)
                      + ((bit_next ? 1.0 : -1.0) - (bit_now ? 1.0 : -1.0)) * (now - boundary + DATA_EDGE / 2) / DATA_EDGE);
            else
                emf = bit_now ? amplitude : -amplitude;

            if (now >= start - STEP_NS / 2) begin
                if (now >= stop - STEP_NS / 2)
                    break;
                if (samples % DECIMATION == 0) begin
                    $fdisplay(file, "%.6f %0d", outp - outn, now >= boundary ? bit_next : bit_now);
                    written++;
                end
                samples++;
            end
            #(STEP_NS);
        end

        $fclose(file);
        $display("eye_samples = %0d", written);
        $finish;
    end

endmodule
