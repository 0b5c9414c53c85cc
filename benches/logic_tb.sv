// =============================================================================
// logic_tb.sv                 Sequencer bench around the real-number model
// =============================================================================
`timescale 1ns / 1ps

module logic_tb;

    `include "logic_harness.svh"

    localparam real VMCU_MIN  = 1.0;
    localparam real VMCU_OFF  = 0.1;
    localparam real CHECK_DBM = -14.0;
    localparam real HOLD_DBM  = -13.5;

    // -------------------------------------------------------------------------
    // Events
    // -------------------------------------------------------------------------
    integer edges = 0;
    integer checks = 0;
    integer failed = 0;

    integer pg_rises, pg_falls, sw_rises, sw_falls, releases, resets;
    integer pg_rise_edge, sw_rise_edge, sw_fall_edge, release_edge, reset_edge;
    real    pg_rise_at, pg_fall_at, sw_fall_at, release_at, reset_at, sw_rise_at;
    real    vmcu_at_close, vmcu_at_release, vdd_at_release, vmcu_at_reset;
    logic   reset_at_close, switch_at_release, switch_at_reset;
    logic   switch_after_pg_fall, reset_after_pg_fall;
    integer bad_waits, closure_edges_max, check_falls;
    real    closure_min, closure_max, vmcu_close_max, vmcu_max;

    task automatic clear_events;
        pg_rises = 0; pg_falls = 0; sw_rises = 0; sw_falls = 0; releases = 0; resets = 0;
        pg_rise_edge = -100; sw_rise_edge = -100; sw_fall_edge = -100;
        release_edge = -100; reset_edge = -100;
        pg_rise_at = -1.0; pg_fall_at = -1.0; sw_fall_at = -1.0; release_at = -1.0; reset_at = -1.0; sw_rise_at = -1.0;
        vmcu_at_close = -1.0; vmcu_at_release = -1.0; vdd_at_release = -1.0; vmcu_at_reset = -1.0;
        reset_at_close = 1'bx; switch_at_release = 1'bx; switch_at_reset = 1'bx;
        switch_after_pg_fall = 1'bx; reset_after_pg_fall = 1'bx;
        bad_waits = 0; closure_edges_max = 0; check_falls = 0;
        closure_min = 1e9; closure_max = 0.0; vmcu_close_max = 0.0; vmcu_max = 0.0;
    endtask

    initial clear_events;

    always @(posedge CLK) edges = edges + 1;

    always @(posedge PG) begin
        pg_rises = pg_rises + 1;
        pg_rise_edge = edges;
        pg_rise_at = $realtime;
    end

    // PG moves 0.1 ns after a model step and the clock 0.5 ns after one, so
    // a sample 0.2 ns after PG falls comes before any clock edge.
    always @(negedge PG) begin
        pg_falls = pg_falls + 1;
        if (CHECK) check_falls = check_falls + 1;
        pg_fall_at = $realtime;
        #0.2;
        switch_after_pg_fall = SW_ON;
        reset_after_pg_fall = RST_N;
    end

    always @(posedge SW_ON) begin
        sw_rises = sw_rises + 1;
        sw_rise_edge = edges;
        sw_rise_at = $realtime;
        vmcu_at_close = vmcu;
        if (vmcu > vmcu_close_max) vmcu_close_max = vmcu;
        reset_at_close = RST_N;
        if (edges - pg_rise_edge != 8) bad_waits = bad_waits + 1;
    end

    always @(negedge SW_ON) begin
        sw_falls = sw_falls + 1;
        sw_fall_edge = edges;
        sw_fall_at = $realtime;
        if (sw_rise_at >= 0.0) begin
            if ($realtime - sw_rise_at < closure_min) closure_min = $realtime - sw_rise_at;
            if ($realtime - sw_rise_at > closure_max) closure_max = $realtime - sw_rise_at;
            if (edges - sw_rise_edge > closure_edges_max) closure_edges_max = edges - sw_rise_edge;
        end
    end

    always @(posedge RST_N) begin
        releases = releases + 1;
        release_edge = edges;
        release_at = $realtime;
        vmcu_at_release = vmcu;
        vdd_at_release = vdd;
        switch_at_release = SW_ON;
    end

    always @(negedge RST_N) begin
        resets = resets + 1;
        reset_edge = edges;
        reset_at = $realtime;
        vmcu_at_reset = vmcu;
        switch_at_reset = SW_ON;
    end

    always @(vmcu) if (vmcu > vmcu_max) vmcu_max = vmcu;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    task automatic check(input string name, input bit condition);
        checks = checks + 1;
        if (!condition) begin
            failed = failed + 1;
            $display("FAIL %8.3f us  %s  (SW_ON %b, RST_N %b, PG %b, VDD %.3f V, VMCU %.3f V)",
                     $realtime / 1000.0, name, SW_ON, RST_N, PG, vdd, vmcu);
        end
    endtask

    // Inputs change on falling edges, half a period from the sampling edge
    task automatic align;
        @(negedge CLK);
    endtask

    task automatic wait_release(input real timeout);
        real deadline;
        deadline = $realtime + timeout;
        while (releases == 0 && $realtime < deadline) @(negedge CLK);
    endtask

    task automatic wait_until(input real moment);
        if (moment > $realtime) #(moment - $realtime);
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    initial begin
        real    onset, pd_at, off_at;
        integer pd_rise_edge, pd_fall_edge;

        // Before onset
        wait_until(ONSET);
        check("start: outputs low and MCU unpowered before RF",
              SW_ON === 1'b0 && RST_N === 1'b0 && vmcu < VMCU_OFF);

        // Wake from -10 dBm onset
        clear_events;
        onset = $realtime;
        rf_on = 1'b1;
        wait_release(10000.0);
        if (pg_rises > 0 && sw_rises > 0 && releases > 0)
            $display("wake from %.1f dBm: PG at %.3f us, SW_ON at %.3f us, RST_N at %.3f us after onset",
                     WAKE_DBM, (pg_rise_at - onset) / 1000.0, (sw_rise_at - onset) / 1000.0,
                     (release_at - onset) / 1000.0);
        check("wake: reset released within 8 us of onset",
              releases == 1 && release_at - onset <= 8000.0);
        check("wake: switch closed before release",
              sw_rises == 1 && sw_rise_at < release_at && switch_at_release === 1'b1);
        check("wake: VMCU at least 1.0 V at release", releases == 1 && vmcu_at_release >= VMCU_MIN);
        wait_until(onset + 10000.0);
        check("wake: reset held released to 10 us", releases == 1 && resets == 0 && RST_N === 1'b1);
        check("wake: switch held closed to 10 us", sw_rises == 1 && sw_falls == 0 && SW_ON === 1'b1);
        check("wake: VMCU at least 1.0 V at 10 us", vmcu >= VMCU_MIN);

        // Eight cycles of steady power-good
        check("wait: power-good rose once and stayed high", pg_rises == 1 && pg_falls == 0);
        check("wait: switch closed on the eighth edge of power-good",
              sw_rises == 1 && sw_rise_edge - pg_rise_edge == 8);
        check("wait: reset low and MCU unpowered until the switch closed",
              reset_at_close === 1'b0 && vmcu_at_close >= 0.0 && vmcu_at_close < VMCU_OFF);

        // Switch, then release after the load test
        check("load test: reset released eleven edges after the switch closed",
              releases == 1 && sw_rises == 1 && release_edge - sw_rise_edge == 11);
        check("load test: VMCU within 50 mV of the rail at release",
              releases == 1 && vdd_at_release - vmcu_at_release < 0.05);

        // Power-down request and its release
        align;
        clear_events;
        pd_at = $realtime;
        pd_rise_edge = edges;
        PD = 1'b1;
        wait_until(pd_at + 6000.0);
        check("power-down: reset asserted on the edge after the PD synchroniser",
              resets == 1 && reset_edge - pd_rise_edge == 3);
        check("power-down: MCU still powered when reset asserted",
              resets == 1 && switch_at_reset === 1'b1 && vmcu_at_reset >= VMCU_MIN);
        check("power-down: switch opened one edge after reset",
              sw_falls == 1 && sw_fall_edge - reset_edge == 1);
        check("power-down: outputs held low while PD is high",
              sw_rises == 0 && releases == 0 && SW_ON === 1'b0 && RST_N === 1'b0);
        check("power-down: VMCU below 0.1 V while PD is high", vmcu < VMCU_OFF);
        check("power-down: power-good held", pg_falls == 0 && PG === 1'b1);

        align;
        clear_events;
        pd_fall_edge = edges;
        PD = 1'b0;
        wait_release(6000.0);
        check("power-down: switch closed on the eighth edge after PD fell",
              sw_rises == 1 && sw_rise_edge - pd_fall_edge == 8);
        check("power-down: reset released on the nineteenth edge after PD fell",
              releases == 1 && release_edge - pd_fall_edge == 19);
        check("power-down: VMCU at least 1.0 V at release", releases == 1 && vmcu_at_release >= VMCU_MIN);

        // PD pulse of one clock cycle
        wait_until(release_at + 1000.0);
        align;
        clear_events;
        pd_rise_edge = edges;
        PD = 1'b1;
        align;
        pd_fall_edge = edges;
        PD = 1'b0;
        wait_release(6000.0);
        check("pd pulse: reset asserted on the edge after the PD synchroniser",
              resets == 1 && reset_edge - pd_rise_edge == 3);
        check("pd pulse: switch opened one edge after reset",
              sw_falls == 1 && sw_fall_edge - reset_edge == 1);
        check("pd pulse: switch closed on the eighth edge after PD fell",
              sw_rises == 1 && sw_rise_edge - pd_fall_edge == 8);
        check("pd pulse: reset released on the nineteenth edge after PD fell",
              releases == 1 && release_edge - pd_fall_edge == 19);
        check("pd pulse: VMCU below 1.0 V before the switch closed again",
              sw_rises == 1 && vmcu_at_close < VMCU_MIN);
        check("pd pulse: VMCU at least 1.0 V at release", releases == 1 && vmcu_at_release >= VMCU_MIN);

        // Loss of power-good, RF switched off after release
        wait_until(release_at + 1000.0);
        clear_events;
        off_at = $realtime;
        rf_on = 1'b0;
        while (pg_falls == 0 && $realtime < off_at + 8000.0) @(negedge CLK);
        wait_until(pg_fall_at + 4000.0);
        check("power-good loss: power-good fell", pg_falls == 1);
        check("power-good loss: both outputs low before the next clock edge",
              switch_after_pg_fall === 1'b0 && reset_after_pg_fall === 1'b0);
        check("power-good loss: reset and switch dropped with PG",
              resets == 1 && sw_falls == 1 && reset_at == pg_fall_at && sw_fall_at == pg_fall_at);
        check("power-good loss: VMCU at least 1.0 V when reset asserted",
              resets == 1 && vmcu_at_reset >= VMCU_MIN);
        check("power-good loss: outputs held low without RF",
              sw_rises == 0 && releases == 0 && SW_ON === 1'b0 && RST_N === 1'b0);
        check("power-good loss: VMCU below 0.1 V", vmcu < VMCU_OFF);

        // Weak RF, power-good lost in every load test
        clear_events;
        pin_dbm = WEAK_DBM;
        rf_on = 1'b1;
        wait_until($realtime + 20000.0);
        $display("weak rf at %.1f dBm: %0d switch closures in 20 us, %0d releases, VMCU peak %.3f V",
                 WEAK_DBM, sw_rises, releases, vmcu_max);
        if (sw_falls > 0) $display("weak rf: closures lasted %.0f to %.0f ns", closure_min, closure_max);
        check("weak rf: switch cycled at least three times", sw_rises >= 3 && sw_falls >= 3);
        check("weak rf: reset never released", releases == 0 && RST_N === 1'b0);
        check("weak rf: every closure opened by power-good loss inside the load test",
              sw_falls == pg_falls && sw_falls >= sw_rises - 1 && closure_edges_max < 10);
        check("weak rf: eight edges of power-good before every closure", bad_waits == 0);
        check("weak rf: VMCU below 0.5 V at every closure", sw_rises >= 1 && vmcu_close_max < 0.5);

        // Loaded rail between the falling threshold and the check level
        clear_events;
        pin_dbm = CHECK_DBM;
        wait_until($realtime + 20000.0);
        $display("load check at %.1f dBm: %0d switch closures in 20 us, %0d of %0d power-good losses during CHECK",
                 CHECK_DBM, sw_rises, check_falls, pg_falls);
        check("load check: switch cycled at least twice", sw_rises >= 2 && sw_falls >= 2);
        check("load check: reset never released", releases == 0 && RST_N === 1'b0);
        check("load check: every power-good loss while CHECK is high", pg_falls >= 2 && check_falls == pg_falls);

        // Loaded rail above the check level, from RF onset
        rf_on = 1'b0;
        wait_until($realtime + 10000.0);
        align;
        clear_events;
        onset = $realtime;
        pin_dbm = HOLD_DBM;
        rf_on = 1'b1;
        wait_until(onset + 30000.0);
        $display("hold at %.1f dBm: %0d releases, %0d resets, VMCU %.3f V after 30 us", HOLD_DBM, releases, resets, vmcu);
        check("hold: reset released once and held", releases == 1 && resets == 0 && RST_N === 1'b1);
        check("hold: VMCU at least 1.0 V at release and after 30 us", vmcu_at_release >= VMCU_MIN && vmcu >= VMCU_MIN);

        $display("%0d checks, %0d failed", checks, failed);
        $display("failures = %0d", failed);
        $finish;
    end

endmodule
