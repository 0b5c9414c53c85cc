// =============================================================================
// sequencer.sv                Load switch and reset wake-up sequencer
// =============================================================================

module sequencer (
    input  logic CLK,
    input  logic PG,
    input  logic PD,
    output logic SW_ON,
    output logic RST_N,
    output logic CHECK
);

    localparam logic [3:0] SWITCH_COUNT  = 4'd5;
    localparam logic [3:0] CHECK_COUNT   = 4'd12;
    localparam logic [3:0] RELEASE_COUNT = 4'd15;

    logic       reset_meta, reset_n, release_pending;
    logic       pd_meta, pd_sync;
    logic [3:0] count;
    logic       clock_enable, gated_clock;

    // Reset synchroniser
    // PG itself is the data input, which is high whenever the reset is released,
    // so no tie cell is needed.
    always_ff @(posedge gated_clock or negedge PG)
        if (!PG) {reset_n, reset_meta} <= 2'b00;
        else     {reset_n, reset_meta} <= {reset_meta, PG};

    // PD synchroniser, on the free-running clock
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) {pd_sync, pd_meta} <= 2'b00;
        else          {pd_sync, pd_meta} <= {pd_meta, PD};

    // Wait and load test
    // The count starts two edges after PG or PD is seen, so SW_ON rises on the
    // eighth edge. The count does not saturate. It wraps to zero on the
    // eighteenth edge, which sets release_pending, and RST_N rises on the
    // nineteenth. The clock gate then stops the clock, which also holds RST_N.
    always_ff @(posedge gated_clock or negedge reset_n)
        if (!reset_n)     count <= '0;
        else if (pd_sync) count <= '0;
        else              count <= count + 4'd1;

    always_ff @(posedge gated_clock or negedge reset_n)
        if (!reset_n) SW_ON <= 1'b0;
        else          SW_ON <= (!pd_sync && count >= SWITCH_COUNT) || (SW_ON && (RST_N || release_pending));

    always_ff @(posedge gated_clock or negedge reset_n)
        if (!reset_n) {RST_N, release_pending} <= 2'b00;
        else          {RST_N, release_pending} <= {!pd_sync && release_pending, !pd_sync && count == RELEASE_COUNT};

    // Load check
    // CHECK narrows power-good's hysteresis for the last four cycles of the
    // count, from the sixth to the tenth edge after the switch closed. A
    // loaded rail still below the check level then drops PG, which resets the
    // sequencer with RST_N low, so a rail that would sag through the falling
    // threshold later is never released. The rail first falls as the store
    // shares its charge with VMCU and then decays towards what the rectifier
    // can carry, so the check is placed as late as the wake time allows. The
    // starved comparator needs up to about 300 ns at 20 mV of overdrive. The
    // cycle of release_pending comes without the check before the release
    // edge, so a fall that the comparator commits to late still resets the
    // sequencer before RST_N can rise. CHECK decodes flops that change on the
    // same gated edge, so it moves only just after those edges, and a
    // decoding glitch of a gate delay is far shorter than the detector can
    // follow.
    assign CHECK = SW_ON && count >= CHECK_COUNT;

    // Clock gate
    // The clock stops once reset is released, and again once PD has opened the
    // switch and cleared the count. Both idle states hold the enable low only
    // while nothing but the PD synchroniser can change.
    assign clock_enable = !(RST_N && !pd_sync)
                       && !(pd_sync && !SW_ON && count == '0);

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (CLK),
        .GATE (clock_enable),
        .GCLK (gated_clock)
    );

endmodule
