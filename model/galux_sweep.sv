// =============================================================================
// galux_sweep.sv              Steady-state sweep of the model over input power
// =============================================================================
`timescale 1ns / 1ps

module galux_sweep;

    real  pin_dbm = -100.0;
    real  vdd, vmcu;
    logic pgood;

    galux_rnm model (
        .pin_dbm (pin_dbm),
        .rf_on   (1'b0),
        .sw_on   (1'b0),
        .vdd     (vdd),
        .vmcu    (vmcu),
        .pgood   (pgood)
    );

    // Rows: available power, power at the pins (dBm), rail, PCE, pin
    // amplitude, and whether that amplitude lies between the end knots
    initial begin
        real start, stop, step, rail, p_pins, amplitude, rload, pce;
        bit  in_range;
        if (!$value$plusargs("start=%f", start) || !$value$plusargs("stop=%f", stop)
            || !$value$plusargs("step=%f", step) || step <= 0.0) begin
            $display("model error: the sweep needs +start, +stop and a positive +step");
            $fatal(1, "model error");
        end
        wait (model.loaded);
        rload = 100e3;
        for (real dbm = start; dbm <= stop + 1e-9; dbm += step) begin
            model.steady_state(dbm, rload, rail, p_pins, amplitude, in_range);
            if (p_pins > 0.0) begin
                pce = 100.0 * rail * rail / rload / p_pins;
                $display("sweep %.3f %.4f %.6f %.4f %.5f %0d", dbm, 10.0 * $log10(p_pins / 1e-3), rail, pce,
                         amplitude, in_range);
            end else begin
                // Below conduction the pins draw no power, so the point has
                // no place on the delivered-power axis.
                $display("sweep %.3f nan %.6f 0 %.5f %0d", dbm, rail, amplitude, in_range);
            end
        end
        $finish;
    end

endmodule
