// =============================================================================
// galux_sweep.sv              Steady-state sweep of the model over input power
// =============================================================================
`timescale 1ns / 1ps

module galux_sweep;

    localparam real RAIL_NS   = 6000.0;
    localparam real SETTLE_NS = 1000.0;

    real  pin_dbm = -100.0;
    real  vdd, vmcu;
    logic pgood;
    logic rf_on = 1'b0;

    galux_rnm model (
        .pin_dbm (pin_dbm),
        .rf_on   (rf_on),
        .sw_on   (1'b0),
        .check   (1'b0),
        .vdd     (vdd),
        .vmcu    (vmcu),
        .pgood   (pgood)
    );

    initial begin
        real start, stop, step, rail, p_pins, amplitude, rload, pce;
        real highest, settled;
        bit  in_range;

        // Highest rail in time, switch open, from 0 V into the storage
        // capacitor. The rail's change over the last SETTLE_NS is printed
        // so that the caller can refuse a run that has not settled.
        if ($value$plusargs("rail_dbm=%f", pin_dbm)) begin
            wait (model.loaded);
            rf_on   = 1'b1;
            highest = 0.0;
            for (real time_ns = 0.0; time_ns < RAIL_NS; time_ns += model.STEP_NS) begin
                #(model.STEP_NS);
                if (vdd > highest) highest = vdd;
                if (time_ns < RAIL_NS - SETTLE_NS) settled = vdd;
            end
            $display("rail %.3f %.6f %.6f %.5f %0d", pin_dbm, highest, vdd - settled, model.amplitude,
                     model.amplitude >= model.knot_a[0] && model.amplitude <= model.knot_a[model.knots-1]);
            $finish;
        end

        // Rows: available power, power at the pins (dBm), rail, PCE, pin
        // amplitude, and whether that amplitude lies between the end knots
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
