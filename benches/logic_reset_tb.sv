// =============================================================================
// logic_reset_tb.sv           Unknown outputs of the sequencer's cell netlist
// =============================================================================
`timescale 1ns / 1ps

module logic_reset_tb;

    `include "logic_harness.svh"

    // -------------------------------------------------------------------------
    // Unknown outputs
    // -------------------------------------------------------------------------
    integer unknown         = 0;
    integer samples         = 0;
    integer releases        = 0;
    integer closures        = 0;
    integer pg_rises        = 0;
    integer pg_losses       = 0;
    bit     armed           = 1'b0;
    bit     started_unknown = 1'b0;

    initial begin
        #0.05;
        started_unknown = $isunknown(SW_ON) && $isunknown(RST_N);
    end

    always @(negedge PG) armed = 1'b1;

    // Every output half a nanosecond after every clock edge
    always @(CLK) begin
        #0.5;
        if (armed) begin
            samples = samples + 1;
            unknown = unknown + $isunknown(SW_ON) + $isunknown(RST_N) + $isunknown(CHECK);
        end
    end

    // Each output as it changes, so a short unknown between edges counts too
    always @(SW_ON) if (armed && $isunknown(SW_ON)) unknown = unknown + 1;
    always @(RST_N) if (armed && $isunknown(RST_N)) unknown = unknown + 1;
    always @(CHECK) if (armed && $isunknown(CHECK)) unknown = unknown + 1;

    always @(posedge RST_N) if (armed) releases = releases + 1;
    always @(posedge SW_ON) if (armed) closures = closures + 1;
    always @(posedge PG) pg_rises = pg_rises + 1;
    always @(negedge PG) if ($realtime > ONSET) pg_losses = pg_losses + 1;

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------
    task automatic wait_release(input integer count, input real timeout);
        real deadline;
        deadline = $realtime + timeout;
        while (releases < count && $realtime < deadline) @(negedge CLK);
    endtask

    initial begin
        // Wake from -10 dBm onset
        #(ONSET);
        rf_on = 1'b1;
        wait_release(1, 10000.0);

        // PD pulse of one clock cycle
        #1000;
        @(negedge CLK) PD = 1'b1;
        @(negedge CLK) PD = 1'b0;
        wait_release(2, 6000.0);

        // PD held, then released
        #1000;
        @(negedge CLK) PD = 1'b1;
        #3000;
        @(negedge CLK) PD = 1'b0;
        wait_release(3, 6000.0);

        // RF lost, then weak RF, then -10 dBm again
        #1000;
        rf_on = 1'b0;
        #5000;
        pin_dbm = WEAK_DBM;
        rf_on = 1'b1;
        #8000;
        pin_dbm = WAKE_DBM;
        wait_release(4, 8000.0);
        #1000;

        // A zero counts only if the cells began unknown and were sampled from
        // the first fall of PG on. Releases and closures are the logic bench's
        // to judge, so a faulty sequencer still gets its count.
        $display("%0d samples, %0d releases, %0d closures, %0d rises and %0d losses of PG",
                 samples, releases, closures, pg_rises, pg_losses);
        if (unknown == 0 && (!started_unknown || !armed || pg_rises == 0 || samples < 2 * $rtoi($realtime / PERIOD) - 2))
            $fatal(1, "reset test not run through: started unknown %0d, PG fell %0d", started_unknown, armed);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
