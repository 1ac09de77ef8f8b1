`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic pd,
    output logic bias_on,
    output logic boost,
    output logic clamp,
    output logic ready
);

    localparam int BOOST_EDGE = 4;
    localparam int READY_EDGE = 12;

    logic       enable;
    logic       gated_clock;
    logic [1:0] release_sync;
    logic       released;
    logic [3:0] count;
    logic       boost_done;
    logic       ready_state;

    // clock gate
    // the latch in the kit cell opens only while clk is low, so pd falling
    // while clk is high gives no runt edge
    assign enable = ~pd;

    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clock),
        .CLK (clk),
        .GATE(enable)
    );

    // release synchroniser
    always_ff @(posedge gated_clock or posedge pd)
        if (pd)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};

    assign released = release_sync[1];

    // edge counter
    // after rising edge n (n from 3 on) the count holds n - 2, so each flag
    // below is set on the edge where the count reads n - 3 beforehand
    always_ff @(posedge gated_clock or posedge pd)
        if (pd)
            count <= '0;
        else if (released && !ready_state)
            count <= count + 4'd1;

    always_ff @(posedge gated_clock or posedge pd)
        if (pd)
            boost_done <= 1'b0;
        else if (released && count == 4'(BOOST_EDGE - 3))
            boost_done <= 1'b1;

    always_ff @(posedge gated_clock or posedge pd)
        if (pd)
            ready_state <= 1'b0;
        else if (released && count == 4'(READY_EDGE - 3))
            ready_state <= 1'b1;

    // outputs
    assign bias_on = ~pd;
    assign boost   = ~(pd | boost_done);
    assign clamp   = ~ready_state;
    assign ready   = ready_state;

endmodule
