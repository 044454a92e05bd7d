// =============================================================================
// sequencer_model.sv        Behavioural reference for the ready sequencer
// =============================================================================

`timescale 1ns/1ps

// The model gives the window in which ready may rise rather than one edge.
// Two-stage synchronisers on the enable release and on range_hi put the
// start of the count between SYNC_MIN and SYNC_MAX edges after the later of
// the en rise and the last range change. An edge in the same time step as
// that event may or may not be seen by the logic, so it widens the window by
// one on the early side.
module sequencer_model #(parameter int unsigned CYCLES_LO = 20, CYCLES_HI = 80,
                         parameter int unsigned SYNC_MIN  = 2,  SYNC_MAX  = 4)
    (input logic clk, input logic en, input logic range_hi,
     output logic ready_allowed, output logic ready_required);

    realtime     event_time = -1.0;
    realtime     edge_time  = -2.0;
    int unsigned edges_after;
    bit          edge_at_event;

    function automatic int unsigned cycles(logic high);
        return high ? CYCLES_HI : CYCLES_LO;
    endfunction

    // last event
    always @(en or range_hi) begin
        event_time    = $realtime;
        edges_after   = 0;
        edge_at_event = edge_time == event_time;
    end

    // edges since the event
    always @(posedge clk) begin
        edge_time = $realtime;
        if (edge_time == event_time) edge_at_event = 1'b1;
        else                         edges_after   = edges_after + 1;
    end

    // ready window
    always @* begin
        ready_allowed  = en === 1'b1 && edges_after + edge_at_event >= cycles(range_hi) + SYNC_MIN;
        ready_required = en === 1'b1 && edges_after >= cycles(range_hi) + SYNC_MAX;
    end

endmodule
