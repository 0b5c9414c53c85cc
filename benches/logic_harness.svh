// =============================================================================
// logic_harness.svh           Sequencer and model, shared by the logic benches
// =============================================================================
// Included inside each testbench module, which drives pin_dbm, rf_on and PD.

    localparam real PERIOD   = 250.0;
    localparam real ONSET    = 1000.0;
    localparam real WAKE_DBM = -10.0;
    localparam real WEAK_DBM = -15.5;

    real  pin_dbm = WAKE_DBM;
    logic rf_on   = 1'b0;
    logic CLK     = 1'b0;
    logic PD      = 1'b0;
    real  vdd, vmcu;
    logic pgood;
    wire  PG, SW_ON, RST_N, CHECK;

    galux_rnm model (
        .pin_dbm (pin_dbm),
        .rf_on   (rf_on),
        .sw_on   (SW_ON),
        .check   (CHECK),
        .vdd     (vdd),
        .vmcu    (vmcu),
        .pgood   (pgood)
    );

    // In the cell netlist the kit's primitives have no initial state, so every
    // flip-flop and the clock-gate latch start unknown.
    sequencer dut (.CLK(CLK), .PG(PG), .PD(PD), .SW_ON(SW_ON), .RST_N(RST_N), .CHECK(CHECK));

    // PG reaches the sequencer 100 ps after the detector, so its fall from
    // unknown at time zero is an edge that the reset sees, not a race, and
    // unknown outputs can be seen before it.
    assign #0.1 PG = pgood;

    // Clock edges sit half a nanosecond off the model's 1 ns steps, so PG
    // never changes on an edge.
    initial begin
        #0.5;
        forever #(PERIOD / 2) CLK = ~CLK;
    end
