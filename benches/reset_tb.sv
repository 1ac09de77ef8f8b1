`timescale 1ns / 1ps

module reset_clock #(
    parameter real PERIOD = 5.0,
    parameter real EDGE = 0.05,
    parameter real VDDL = 1.2,
    parameter bit  LEVEL = 0
) (
    input  logic running,
    output logic clk
);

    localparam int STEPS = 5;

    real voltage = LEVEL ? VDDL : 0.0;

    assign clk = voltage > VDDL / 2;

    task automatic ramp(input real from, input real to);
        for (int i = 1; i <= STEPS; i++) begin
            #(EDGE / STEPS);
            voltage = from + (to - from) * i / STEPS;
        end
    endtask

    initial begin
        wait (running === 1'b1);
        if (LEVEL)
            ramp(VDDL, 0.0);
        forever begin
            #(PERIOD / 2 - EDGE);
            ramp(0.0, VDDL);
            #(PERIOD / 2 - EDGE);
            ramp(VDDL, 0.0);
        end
    end

endmodule

module reset_tb;

    localparam real PERIOD = 5.0;
    localparam real SETTLE = 0.1;
    localparam real AT_ONCE = 0.001;
    localparam real SAMPLE = 0.05;
    localparam int  READY_EDGE = 12;
    localparam int  CASES = 3;

    // case 0 with clk running from the start, cases 1 and 2 with clk held low and high
    logic [CASES-1:0] running = 3'b001;
    logic [CASES-1:0] pd = 'x;
    logic [CASES-1:0] clk;
    logic [CASES-1:0] bias_on, boost, clamp, ready;
    bit   [CASES-1:0] after_reset = '0;
    bit   [3:0]       unknown [CASES];
    int   unknown_before = 0;

    for (genvar index = 0; index < CASES; index++) begin : cases
        reset_clock #(.PERIOD(PERIOD), .LEVEL(index == 2)) clock (
            .running(running[index]),
            .clk    (clk[index])
        );

        sequencer sequencer (
            .clk    (clk[index]),
            .pd     (pd[index]),
            .bias_on(bias_on[index]),
            .boost  (boost[index]),
            .clamp  (clamp[index]),
            .ready  (ready[index])
        );
    end

    function automatic logic [3:0] outputs(input int index);
        return {bias_on[index], boost[index], clamp[index], ready[index]};
    endfunction

    function automatic int count_unknown(input logic [3:0] value);
        count_unknown = 0;
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                count_unknown++;
    endfunction

    // an output counts once, whenever it is unknown after its reset
    task automatic check_all;
        logic [3:0] value;
        for (int index = 0; index < CASES; index++)
            if (after_reset[index]) begin
                value = outputs(index);
                for (int bit_index = 0; bit_index < 4; bit_index++)
                    if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                        unknown[index][bit_index] = 1;
            end
    endtask

    initial
        forever begin
            #(SAMPLE);
            check_all();
        end

    always @(bias_on, boost, clamp, ready)
        check_all();

    task automatic assert_pd(input int index);
        pd[index] = 1'b1;
        #(AT_ONCE);
        after_reset[index] = 1;
        check_all();
    endtask

    task automatic count_edges(input int index, input int edges);
        repeat (edges) begin
            @(posedge clk[index]);
            #(SETTLE);
        end
    endtask

    initial begin
        for (int index = 0; index < CASES; index++)
            unknown[index] = '0;

        // every flip-flop and the clock gate's latch start unknown
        #(SETTLE);
        for (int index = 0; index < CASES; index++)
            unknown_before += count_unknown(outputs(index));

        // clk running
        #(SETTLE);
        assert_pd(0);
        count_edges(0, 4);
        pd[0] = 1'b0;
        count_edges(0, READY_EDGE + 2);
        assert_pd(0);
        count_edges(0, 2);

        // clk stopped low and high, then started
        for (int index = 1; index < CASES; index++)
            assert_pd(index);
        #(4 * PERIOD);
        pd[2:1] = 2'b00;
        #(4 * PERIOD);
        running[2:1] = 2'b11;
        fork
            count_edges(1, READY_EDGE + 2);
            count_edges(2, READY_EDGE + 2);
        join
        for (int index = 1; index < CASES; index++)
            assert_pd(index);
        #(2 * PERIOD);

        begin
            int total;
            total = 0;
            for (int index = 0; index < CASES; index++)
                total += $countones(unknown[index]);
            $display("* %0d of %0d outputs unknown before PD was asserted", unknown_before, 4 * CASES);
            for (int index = 0; index < CASES; index++)
                $display("* case %0d: bias_on boost clamp ready unknown after reset: %b", index, unknown[index]);
            $display("unknown_outputs = %0d", total);
        end
        $finish;
    end

endmodule
