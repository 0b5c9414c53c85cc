// =============================================================================
// sequencer_tb.sv             Sequencer self-checking testbench
// =============================================================================
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 250.0;

    logic CLK = 1'b0;
    logic PG  = 1'b0;
    logic PD  = 1'b0;
    wire  SW_ON, RST_N, CHECK;

    integer passed = 0;
    integer failed = 0;
    integer unknown = 0;
    integer gated_edges = 0;
    integer index;

    sequencer dut (.CLK(CLK), .PG(PG), .PD(PD), .SW_ON(SW_ON), .RST_N(RST_N), .CHECK(CHECK));

    always #(PERIOD / 2) CLK = ~CLK;

    always @(posedge dut.gated_clock) gated_edges = gated_edges + 1;

    // Unknown outputs, sampled between clock edges once PG has been low
    always @(negedge CLK)
        if ($time > PERIOD && ($isunknown(SW_ON) || $isunknown(RST_N) || $isunknown(CHECK))) unknown = unknown + 1;

    task automatic check(input string name, input logic condition);
        if (condition === 1'b1) passed = passed + 1;
        else begin
            failed = failed + 1;
            $display("FAIL %0t ns  %s  (SW_ON=%b RST_N=%b)", $time, name, SW_ON, RST_N);
        end
    endtask

    // Inputs change on the falling edge, so the next rising edge is edge 1
    task automatic edges(input integer count);
        repeat (count) @(posedge CLK);
        #1;
    endtask

    task automatic align;
        @(negedge CLK);
    endtask

    // Full wake from a rising PG or a falling PD at the falling edge before
    task automatic expect_wake(input string name);
        edges(7);
        check({name, ": switch open after 7 edges"}, SW_ON == 1'b0);
        edges(1);
        check({name, ": switch closed on edge 8"}, SW_ON == 1'b1 && RST_N == 1'b0);
        check({name, ": check low with the switch closed"}, CHECK == 1'b0);
        edges(5);
        check({name, ": reset held after 13 edges"}, RST_N == 1'b0 && SW_ON == 1'b1 && CHECK == 1'b0);
        for (index = 14; index <= 17; index = index + 1) begin
            edges(1);
            check($sformatf("%s: check high after %0d edges", name, index), CHECK == 1'b1 && RST_N == 1'b0 && SW_ON == 1'b1);
        end
        edges(1);
        check({name, ": check low, reset held after 18 edges"}, CHECK == 1'b0 && RST_N == 1'b0 && SW_ON == 1'b1);
        edges(1);
        check({name, ": reset released on edge 19"}, RST_N == 1'b1 && SW_ON == 1'b1 && CHECK == 1'b0);
    endtask

    initial begin
        // Reset
        edges(4);
        check("reset: outputs low and known", SW_ON === 1'b0 && RST_N === 1'b0);

        // Wake from PG
        align;
        PG = 1'b1;
        expect_wake("wake");

        // Clock stopped after release
        edges(2);
        gated_edges = 0;
        edges(20);
        check("released: gated clock stopped", gated_edges == 0);
        check("released: outputs held", SW_ON == 1'b1 && RST_N == 1'b1);

        // Power-down request
        align;
        PD = 1'b1;
        edges(2);
        check("pd: reset held through synchroniser", RST_N == 1'b1);
        edges(1);
        check("pd: reset low on next edge, switch closed", RST_N == 1'b0 && SW_ON == 1'b1);
        edges(1);
        check("pd: switch open one edge later", SW_ON == 1'b0 && RST_N == 1'b0);
        edges(2);
        gated_edges = 0;
        edges(20);
        check("pd held: gated clock stopped", gated_edges == 0);
        check("pd held: outputs low", SW_ON == 1'b0 && RST_N == 1'b0);

        // Power-down released
        align;
        PD = 1'b0;
        expect_wake("pd released");

        // PG lost after release, reset is asynchronous
        align;
        #10 PG = 1'b0;
        #1;
        check("pg lost: both low at once", SW_ON === 1'b0 && RST_N === 1'b0);
        edges(3);
        check("pg lost: outputs stay low", SW_ON === 1'b0 && RST_N === 1'b0);

        // PG lost during the load test
        align;
        PG = 1'b1;
        edges(9);
        check("load test: switch closed", SW_ON == 1'b1 && RST_N == 1'b0);
        #10 PG = 1'b0;
        #1;
        check("load test: switch opened at once", SW_ON === 1'b0 && RST_N === 1'b0);

        // Weak RF, PG drops within every load test
        align;
        for (index = 0; index < 5; index = index + 1) begin
            PG = 1'b1;
            repeat (10) @(negedge CLK);
            PG = 1'b0;
            @(negedge CLK);
        end
        check("weak rf: reset never released", !$isunknown(RST_N) && RST_N == 1'b0);

        // PD during the wait restarts the count
        align;
        PG = 1'b1;
        repeat (5) @(negedge CLK);
        PD = 1'b1;
        repeat (4) @(negedge CLK);
        check("pd in wait: switch open", SW_ON == 1'b0 && RST_N == 1'b0);
        PD = 1'b0;
        expect_wake("pd in wait");

        // Short PD pulse after release
        align;
        PD = 1'b1;
        @(negedge CLK);
        PD = 1'b0;
        edges(4);
        check("pd pulse: reset low, switch open", SW_ON == 1'b0 && RST_N == 1'b0);
        edges(15);
        check("pd pulse: wait restarted", SW_ON == 1'b1 && RST_N == 1'b1);

        check("no unknown output after reset", unknown == 0);
        $display("unknown_outputs = %0d", unknown);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "sequencer checks failed");
        $finish;
    end

endmodule
