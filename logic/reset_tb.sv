// =============================================================================
// reset_tb.sv        Unknown-state reset test of the ready sequencer
// =============================================================================

`timescale 1ns/1ps

// Every register of both devices starts unknown, as Icarus leaves it, and en
// starts undriven. One device is released in each range.
module reset_tb;

    localparam int unsigned CYCLES_LO = 20;
    localparam int unsigned CYCLES_HI = 80;
    localparam real         PERIOD    = 400.0;
    localparam int unsigned RUN       = 2 * CYCLES_HI;

    logic clk      = 1'b0;
    logic en;
    logic range_lo = 1'b0;
    logic range_hi = 1'b1;
    logic ready_lo;
    logic ready_hi;

    sequencer #(.CYCLES_LO(CYCLES_LO), .CYCLES_HI(CYCLES_HI)) dut_lo
        (.clk(clk), .en(en), .range_hi(range_lo), .ready(ready_lo));

    sequencer #(.CYCLES_LO(CYCLES_LO), .CYCLES_HI(CYCLES_HI)) dut_hi
        (.clk(clk), .en(en), .range_hi(range_hi), .ready(ready_hi));

    // =========================================================================
    // Checks
    // =========================================================================

    int unsigned checks;
    int unsigned unknown_outputs;
    bit          armed;

    task automatic check(string where);
        checks++;
        if ((^{ready_lo, ready_hi}) === 1'bx) begin
            unknown_outputs++;
            $display("UNKNOWN %0.3f ns: ready_lo %b, ready_hi %b %s",
                     $realtime, ready_lo, ready_hi, where);
        end
    endtask

    // After en first falls, every change and every edge is checked.
    always @(ready_lo or ready_hi) if (armed) #0.01 check("on an output change");
    always @(posedge clk)          if (armed) #1 check("after a clock edge");

    // =========================================================================
    // Stimulus
    // =========================================================================

    task automatic cycles(int unsigned count);
        repeat (count) begin
            #(PERIOD / 2.0) clk = 1'b1;
            #(PERIOD / 2.0) clk = 1'b0;
        end
    endtask

    initial begin

        // registers unknown, clock idle
        #10.0;
        if ((^{ready_lo, ready_hi}) !== 1'bx)
            $display("note: outputs were known before the first reset");

        // reset with the clock stopped, then running
        en = 1'b0;
        armed = 1'b1;
        #1.0 check("right after en fell");
        cycles(4);
        check("during reset");

        // release between edges
        #(PERIOD / 4.0) en = 1'b1;
        #1.0 check("right after release");
        cycles(RUN);
        check("after the count");

        // range changes and a second reset
        range_lo = 1'b1;
        range_hi = 1'b0;
        #1.0 check("right after a range change");
        cycles(CYCLES_HI);
        en = 1'b0;
        #1.0 check("right after the second reset");
        cycles(2);
        en = 1'b1;
        cycles(RUN);
        check("at the end");

        // A run that made no check proves nothing.
        if (checks == 0) unknown_outputs++;

        $display("reset_checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
