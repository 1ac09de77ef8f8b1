`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 5.0;
    localparam real SETTLE = 0.1;
    localparam int  BOOST_EDGE = 4;
    localparam int  READY_EDGE = 12;

    logic clk;
    logic pd;
    logic clock_running;
    logic bias_on, boost, clamp, ready;

    int failures = 0;
    int unknown_outputs = 0;
    int gated_edges_in_power_down = 0;
    bit watching = 0;

    sequencer dut (
        .clk    (clk),
        .pd     (pd),
        .bias_on(bias_on),
        .boost  (boost),
        .clamp  (clamp),
        .ready  (ready)
    );

    // clock, held while stopped
    initial begin
        clk = 1'b0;
        clock_running = 1'b1;
        forever begin
            #(PERIOD / 2);
            if (clock_running)
                clk = ~clk;
        end
    end

    // watchers
    always @(bias_on or boost or clamp or ready or posedge clk or negedge clk)
        if (watching && (^{bias_on, boost, clamp, ready}) === 1'bx) begin
            unknown_outputs++;
            $display("%t: unknown output, bias_on %b boost %b clamp %b ready %b",
                     $realtime, bias_on, boost, clamp, ready);
        end

    always @(posedge dut.gated_clock)
        if (pd === 1'b1)
            gated_edges_in_power_down++;

    task automatic expect_outputs(input string step, input logic [3:0] expected);
        if ({bias_on, boost, clamp, ready} !== expected) begin
            failures++;
            $display("%t: %s: bias_on boost clamp ready = %b%b%b%b, expected %b",
                     $realtime, step, bias_on, boost, clamp, ready, expected);
        end
    endtask

    function automatic logic [3:0] awake_outputs(input int edge_count);
        logic boost_expected, ready_expected;
        boost_expected = edge_count < BOOST_EDGE;
        ready_expected = edge_count >= READY_EDGE;
        return {1'b1, boost_expected, !ready_expected, ready_expected};
    endfunction

    localparam logic [3:0] POWER_DOWN = 4'b0010;

    // pd falls phase ns after a rising edge, checks every edge up to last_edge
    task automatic wake(input real phase, input int last_edge, input string name);
        @(posedge clk);
        #(phase);
        expect_outputs({name, ", before PD falls"}, POWER_DOWN);
        pd = 1'b0;
        #(SETTLE / 10);
        expect_outputs({name, ", as PD falls"}, awake_outputs(0));
        count_edges(last_edge, name);
    endtask

    // checks just after each rising edge and just before the next one
    task automatic count_edges(input int last_edge, input string name);
        for (int edge_count = 1; edge_count <= last_edge; edge_count++) begin
            @(posedge clk);
            #(SETTLE);
            expect_outputs($sformatf("%s, after edge %0d", name, edge_count),
                           awake_outputs(edge_count));
            #(PERIOD - 2 * SETTLE);
            expect_outputs($sformatf("%s, before edge %0d", name, edge_count + 1),
                           awake_outputs(edge_count));
        end
    endtask

    task automatic power_down(input real phase, input string name);
        @(posedge clk);
        #(phase);
        pd = 1'b1;
        #(SETTLE / 10);
        expect_outputs({name, ", as PD rises"}, POWER_DOWN);
        repeat (4) begin
            @(posedge clk);
            #(SETTLE);
            expect_outputs({name, ", PD high"}, POWER_DOWN);
        end
    endtask

    task automatic stop_clock(input logic level);
        wait (clk === level);
        clock_running = 1'b0;
    endtask

    task automatic start_clock;
        #(PERIOD / 2 - SETTLE);
        clock_running = 1'b1;
    endtask

    real phases[6] = '{0.2, 1.0, 2.3, 2.7, 3.8, 4.8};
    real abort_phases[2] = '{1.2, 3.7};
    int  abort_edges[5] = '{0, 1, 3, 8, 11};

    initial begin
        $timeformat(-9, 2, " ns", 0);
        pd = 1'bx;
        #(SETTLE);
        pd = 1'b1;
        #(SETTLE);
        watching = 1;

        // power-down state with the clock running
        repeat (6) begin
            @(posedge clk);
            #(SETTLE);
            expect_outputs("power-down", POWER_DOWN);
        end

        // full wake-up at several phases of pd against clk
        foreach (phases[i]) begin
            wake(phases[i], READY_EDGE + 3, $sformatf("wake at phase %.1f ns", phases[i]));
            power_down(1.5, $sformatf("power-down after wake at phase %.1f ns", phases[i]));
        end

        // pd rising in mid-sequence
        foreach (abort_edges[i])
            foreach (abort_phases[j]) begin
                wake(3.1, abort_edges[i], $sformatf("abort after edge %0d", abort_edges[i]));
                power_down(abort_phases[j],
                           $sformatf("abort after edge %0d at phase %.1f ns",
                                     abort_edges[i], abort_phases[j]));
            end

        // a short pd pulse restarts the count
        wake(1.0, 6, "before short pulse");
        @(posedge clk);
        #(3.0);
        pd = 1'b1;
        #(0.5);
        expect_outputs("short pulse, PD high", POWER_DOWN);
        pd = 1'b0;
        #(SETTLE / 10);
        expect_outputs("short pulse, PD falls", awake_outputs(0));
        count_edges(READY_EDGE + 2, "after short pulse");
        power_down(1.5, "after short pulse");

        // stopped clock, low and then high
        for (int level = 0; level < 2; level++) begin
            stop_clock(level[0]);
            #(PERIOD / 4);
            pd = 1'b0;
            #(SETTLE / 10);
            expect_outputs($sformatf("clock stopped %0d, PD falls", level), awake_outputs(0));
            repeat (40) begin
                #(PERIOD);
                expect_outputs($sformatf("clock stopped %0d", level), awake_outputs(0));
            end
            start_clock();
            count_edges(READY_EDGE + 2, $sformatf("clock restarted from %0d", level));
            power_down(1.5, $sformatf("clock restarted from %0d", level));
        end

        if (gated_edges_in_power_down != 0) begin
            failures++;
            $display("gated clock rose %0d times with PD high", gated_edges_in_power_down);
        end

        watching = 0;
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "sequencer testbench failed");
        $finish;
    end

    final begin
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
    end

endmodule
