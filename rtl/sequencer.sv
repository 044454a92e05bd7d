// =============================================================================
// sequencer.sv        Ready flag after a settling count of clk_i
// =============================================================================

`timescale 1ns/1ps

// Both counts give 20 us at the nominal frequency. The slowest amplitude
// settling seen is 10.6 us from enable at the corners and crossings, and
// 16.2 us in the 200-sample mismatch run at tt (1 MHz range). The clock
// starts 4 us to 6 us after enable, once the tone has grown past the
// squarer's hysteresis. The tone runs from 0.75 to 1.34 times nominal over
// the corners and crossings, so the count lasts 14.9 us to 26.7 us. The
// synchronisers add two edges after enable in the 1 MHz range, and four
// after enable in the 4 MHz range or after a range change, so ready comes
// about 34 us after enable at worst, inside the 40 us start-up time. That
// holds for an enable with the outputs at rest; the first enable after
// power-up settles later (datasheet, section 6). The flip-flops are cleared
// only while en is low, so en must be held low while the supply comes up.
module sequencer #(parameter int unsigned CYCLES_LO = 20, CYCLES_HI = 80)
    (input logic clk, input logic en, input logic range_hi, output logic ready);

    localparam int unsigned LONGEST = CYCLES_LO > CYCLES_HI ? CYCLES_LO : CYCLES_HI;
    localparam int unsigned WIDTH   = $clog2(LONGEST);

    logic [1:0]       range_sync;
    logic [1:0]       run_sync;
    logic [WIDTH-1:0] count;
    logic [WIDTH-1:0] last;
    logic             ready_q;
    logic             mismatch;
    logic             restart;

    // range_hi into the clk domain
    always_ff @(posedge clk or negedge en)
        if (!en) range_sync <= '0;
        else     range_sync <= {range_sync[0], range_hi};

    // The pin is compared with its synchronised copy without a clock, so a
    // range pulse too short for the synchroniser still restarts the count.
    assign mismatch = range_hi ^ range_sync[1];
    assign restart  = !en || mismatch;

    // restart release
    always_ff @(posedge clk or posedge restart)
        if (restart) run_sync <= '0;
        else         run_sync <= {run_sync[0], 1'b1};

    // settling count
    assign last = range_sync[1] ? WIDTH'(CYCLES_HI - 1) : WIDTH'(CYCLES_LO - 1);

    always_ff @(posedge clk or negedge run_sync[1])
        if (!run_sync[1]) begin
            count   <= '0;
            ready_q <= 1'b0;
        end else if (!ready_q) begin
            if (count == last) ready_q <= 1'b1;
            else               count   <= count + 1'b1;
        end

    // The clock changes frequency and may stop while the range switches, so
    // ready falls straight from the pin rather than at the next edge.
    assign ready = ready_q && !mismatch;

endmodule
