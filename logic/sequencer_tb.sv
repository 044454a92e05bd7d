// =============================================================================
// sequencer_tb.sv        Self-checking testbench of the ready sequencer
// =============================================================================

`timescale 1ns/1ps

module sequencer_tb;

    // =========================================================================
    // Settings
    // =========================================================================

    localparam int unsigned CYCLES_LO  = 20;
    localparam int unsigned CYCLES_HI  = 80;
    localparam int unsigned SYNC_MIN   = 2;
    localparam int unsigned SYNC_MAX   = 4;
    localparam int unsigned EPISODES   = 2000;
    localparam int unsigned SHOWN      = 20;

    // clk_i period bands in ns, 0.8 MHz to 1.3 MHz and 3.2 MHz to 5.2 MHz
    localparam real PERIOD_LO_MIN = 769.2;
    localparam real PERIOD_LO_MAX = 1250.0;
    localparam real PERIOD_HI_MIN = 192.3;
    localparam real PERIOD_HI_MAX = 312.5;

    // =========================================================================
    // Device and model
    // =========================================================================

    logic clk      = 1'b0;
    logic en;
    logic range_hi = 1'b0;
    logic ready;
    logic ready_allowed;
    logic ready_required;

    sequencer #(.CYCLES_LO(CYCLES_LO), .CYCLES_HI(CYCLES_HI)) dut
        (.clk(clk), .en(en), .range_hi(range_hi), .ready(ready));

    sequencer_model #(.CYCLES_LO(CYCLES_LO), .CYCLES_HI(CYCLES_HI),
                      .SYNC_MIN(SYNC_MIN), .SYNC_MAX(SYNC_MAX)) model
        (.clk(clk), .en(en), .range_hi(range_hi),
         .ready_allowed(ready_allowed), .ready_required(ready_required));

    // =========================================================================
    // Random draws
    // =========================================================================

    integer seed = 20240611;

    function automatic int unsigned draw(int unsigned count);
        return $unsigned($random(seed)) % count;
    endfunction

    function automatic real uniform(real low, real high);
        return low + (high - low) * ($unsigned($random(seed)) % 1000001) / 1.0e6;
    endfunction

    // =========================================================================
    // Checks
    // =========================================================================

    int unsigned checks;
    int unsigned range_checks;
    int unsigned enable_checks;
    int unsigned ready_rises;
    int unsigned changes_counting;
    int unsigned changes_ready;
    int unsigned edge_events;
    int unsigned failures;
    logic        checked_ready;
    realtime     edge_time  = -1.0;
    realtime     cause_time = 0.0;

    task automatic fail(string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %0.3f ns: %s (ready %b, en %b, range_hi %b, allowed %b, required %b)",
                     $realtime, message, ready, en, range_hi, ready_allowed, ready_required);
    endtask

    task automatic check(string where);
        checks++;
        checked_ready = ready;
        if (ready !== 1'b0 && ready !== 1'b1) fail({"ready unknown after ", where});
        else if (ready && !ready_allowed)     fail({"ready early after ", where});
        else if (!ready && ready_required)    fail({"ready late after ", where});
    endtask

    always @(posedge clk) #1 check("clock edge");

    always @(range_hi) begin
        if (en) begin
            if (checked_ready) changes_ready++;
            else               changes_counting++;
        end
        #1 check("range change");
        range_checks++;
    end

    always @(en) begin
        #1 check("enable change");
        enable_checks++;
    end

    // Ready may rise only at a clock edge, and fall only with en or range_hi.
    always @(posedge ready) begin
        ready_rises++;
        if ($realtime != edge_time) fail("ready rose away from a clock edge");
    end

    always @(negedge ready)
        if ($realtime != cause_time) fail("ready fell without a range change or en low");

    // =========================================================================
    // Stimulus
    // =========================================================================

    real period;
    real duty;
    real centre;
    bit  range_moved;

    function automatic real band_min(logic high);
        return high ? PERIOD_HI_MIN : PERIOD_LO_MIN;
    endfunction

    function automatic real band_max(logic high);
        return high ? PERIOD_HI_MAX : PERIOD_LO_MAX;
    endfunction

    function automatic int unsigned cycles(logic high);
        return high ? CYCLES_HI : CYCLES_LO;
    endfunction

    task automatic new_clock();
        centre = uniform(band_min(range_hi), band_max(range_hi));
        period = centre;
        duty   = uniform(0.4, 0.6);
    endtask

    // Period wanders by up to 3% a cycle inside the range's band.
    task automatic next_period();
        period = period * uniform(0.97, 1.03);
        if (period < band_min(range_hi)) period = band_min(range_hi);
        if (period > band_max(range_hi)) period = band_max(range_hi);
    endtask

    // Clock absent, checked every microsecond.
    task automatic idle(real duration);
        real left = duration;
        while (left > 0.0) begin
            if (left > 1000.0) begin
                #1000.0;
                left = left - 1000.0;
            end else begin
                #(left);
                left = 0.0;
            end
            check("idle clock");
        end
    endtask

    // A change at an edge is made either ahead of the edge in the same time
    // step or by a nonblocking assignment, so the synchronisers see the new
    // value at that edge in one case and the old one in the other.
    task automatic toggle_range(bit at_edge);
        cause_time  = $realtime;
        range_moved = 1'b1;
        if (at_edge && draw(2)) range_hi <= !range_hi;
        else                    range_hi  = !range_hi;
    endtask

    task automatic drop_enable(bit at_edge);
        cause_time = $realtime;
        if (at_edge && draw(2)) en <= 1'b0;
        else                    en  = 1'b0;
    endtask

    // One clock cycle, with a range change in it at the given odds.
    task automatic clock_cycle(int unsigned change_odds);
        real high_time;
        real offset;
        int unsigned kind;

        // pause after a range change
        if (range_moved) begin
            range_moved = 1'b0;
            new_clock();
            if (draw(2)) idle(uniform(10.0, 3000.0));
        end

        next_period();
        high_time = period * duty;
        kind = change_odds ? (draw(change_odds) == 0 ? 1 + draw(3) : 0) : 0;

        // change at the edge
        if (kind == 1) begin
            edge_events++;
            if (draw(2)) begin
                toggle_range(1'b0);
                edge_time = $realtime;
                clk = 1'b1;
            end else begin
                edge_time = $realtime;
                clk = 1'b1;
                toggle_range(1'b1);
            end
        end else begin
            edge_time = $realtime;
            clk = 1'b1;
        end

        // change or short pulse inside the cycle
        if (kind >= 2) begin
            offset = uniform(2.0, period - 4.0);
            if (offset < high_time - 2.0) begin
                #(offset);
                toggle_range(1'b0);
                if (kind == 3) begin
                    #(uniform(2.0, high_time - offset));
                    toggle_range(1'b0);
                end
                #(high_time - $realtime + edge_time);
                clk = 1'b0;
                #(period - high_time);
            end else begin
                #(high_time);
                clk = 1'b0;
                #(offset - high_time);
                toggle_range(1'b0);
                #(period - offset);
            end
        end else begin
            #(high_time);
            clk = 1'b0;
            #(period - high_time);
        end
    endtask

    task automatic run_cycles(int unsigned count, int unsigned change_odds);
        repeat (count) clock_cycle(change_odds);
    endtask

    // =========================================================================
    // Episodes
    // =========================================================================

    int unsigned episode;
    int unsigned kind;
    int unsigned length;
    int unsigned odds;

    initial begin
        if ($value$plusargs("seed=%d", seed)) $display("seed = %0d", seed);

        // The flip-flops leave their unknown start only on a falling en.
        range_hi = draw(2);
        new_clock();
        #1.0;
        cause_time = $realtime;
        en = 1'b0;
        #100.0;

        for (episode = 0; episode < EPISODES; episode++) begin

            // disabled, clock stopped or running
            if (draw(2)) idle(uniform(200.0, 5000.0));
            else         run_cycles(1 + draw(20), 0);
            if (draw(3) == 0) begin
                cause_time = $realtime;
                range_hi = !range_hi;
                new_clock();
            end

            // enable, clock starting a few microseconds later
            en = 1'b1;
            idle(uniform(2.0, 5000.0));

            // run
            kind = draw(20);
            if (kind < 5) begin
                // shorter than a count
                length = draw(cycles(range_hi) + SYNC_MIN);
                odds   = 0;
            end else if (kind < 13) begin
                // to ready
                length = cycles(range_hi) + SYNC_MAX + 1 + draw(64);
                odds   = 0;
            end else if (kind < 17) begin
                // to ready, with a few range changes
                length = cycles(range_hi) + SYNC_MAX + 1 + draw(64);
                odds   = 60;
            end else if (kind < 19) begin
                // many range changes
                length = 2 * cycles(range_hi) + draw(64);
                odds   = 12;
            end else begin
                // clock dead for 20 us to 100 us
                idle(uniform(20000.0, 100000.0));
                length = draw(2) ? cycles(range_hi) + SYNC_MAX + 1 : 0;
                odds   = 0;
            end
            run_cycles(length, odds);

            // disable at an edge or inside a cycle
            if (draw(2)) begin
                edge_time = $realtime;
                clk = 1'b1;
                drop_enable(1'b1);
                #(period * duty);
                clk = 1'b0;
                #(period * (1.0 - duty));
            end else begin
                #(uniform(2.0, period));
                drop_enable(1'b0);
            end
            if (range_moved) begin
                range_moved = 1'b0;
                new_clock();
            end
        end
        #100.0;

        // A run that never saw ready rise or a range change proves nothing.
        if (ready_rises == 0) fail("ready never rose");
        if (range_checks == 0) fail("no range change was checked");
        if (edge_events == 0) fail("no range change at a clock edge");

        $display("checks = %0d", checks);
        $display("enable_checks = %0d", enable_checks);
        $display("range_checks = %0d", range_checks);
        $display("range_changes_counting = %0d", changes_counting);
        $display("range_changes_ready = %0d", changes_ready);
        $display("range_changes_at_edges = %0d", edge_events);
        $display("ready_rises = %0d", ready_rises);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
