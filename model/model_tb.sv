// Measures the model's low-pass f0, band-pass Q, all-pass ripple and supply rejection with sines.
`timescale 1ns/1ps

module model_tb;

    localparam real pi = 3.14159265358979;
    localparam real settle_s = 20e-6;   // six times the envelope's time constant at Q = 1
    localparam real window_s = 10e-6;   // least correlation window

    logic [2:0] sel = 3'b001;
    logic [3:0] trim = 4'd8;
    real vin, vmid, vdd, vout;
    real vdd_dc = 3.3;
    real vmid_dc = 1.65;

`ifdef MODEL_PARAMS
    cicbiquad_model #(
`include "model_params.svh"
    ) dut (.sel(sel), .trim(trim), .vin(vin), .vmid(vmid), .vdd(vdd), .vout(vout));
`else
    cicbiquad_model dut (.sel(sel), .trim(trim), .vin(vin), .vmid(vmid), .vdd(vdd), .vout(vout));
`endif

    real dt;

    // STIMULUS
    // The sine is advanced half a nanosecond before each model step and read back there,
    // so the output read belongs to the step before.
    // The sine turns by a fixed rotation each step, which is cheaper than a sine call.
    real sine = 0.0, cosine = 1.0;
    real turn_sin = 0.0, turn_cos = 1.0, turned;
    real amplitude = 0.0;
    integer period_steps = 1;
    logic on_supply = 1'b0;             // sine on vdd instead of vin

    task drive();
        turned = sine * turn_cos + cosine * turn_sin;
        cosine = cosine * turn_cos - sine * turn_sin;
        sine = turned;
        if (on_supply) vdd = vdd_dc + amplitude * sine;
        else vin = vmid_dc + amplitude * sine;
    endtask

    // RESPONSE
    // Gain at one frequency, correlated over whole periods after settling. The period is a whole
    // number of steps, so the frequency used is returned.
    task automatic response(input real freq, output real used, output real re, output real im);
        integer settle, periods, k;
        real sum_sin, sum_cos;
        period_steps = $rtoi(1.0 / (freq * dt) + 0.5);
        used = 1.0 / (period_steps * dt);
        turn_sin = $sin(2.0 * pi / period_steps);
        turn_cos = $cos(2.0 * pi / period_steps);
        settle = $rtoi(settle_s / dt);
        periods = $rtoi(window_s / (period_steps * dt)) + 1;
        for (k = 0; k < settle; k++) begin
            #(dut.step_ns);
            drive();
        end
        sum_sin = 0.0;
        sum_cos = 0.0;
        for (k = 0; k < periods * period_steps; k++) begin
            #(dut.step_ns);
            sum_sin += (vout - vmid_dc) * sine;
            sum_cos += (vout - vmid_dc) * cosine;
            drive();
        end
        re = 2.0 * sum_sin / (periods * period_steps * amplitude);
        im = 2.0 * sum_cos / (periods * period_steps * amplitude);
    endtask

    function automatic real degrees(input real re, input real im);
        return $atan2(im, re) * 180.0 / pi;
    endfunction

    function automatic real decibels(input real re, input real im);
        return 20.0 * $log10($sqrt(re * re + im * im));
    endfunction

    // SECANT SEARCH
    // Finds where a figure of the response crosses a level, in log frequency. The last two points
    // are interpolated, so the answer is not held to the step's frequency grid.
    typedef enum {PHASE, SINE, LEVEL} figure_t;

    function automatic real figure_of(input figure_t figure, input real re, input real im);
        case (figure)
            PHASE: return degrees(re, im);
            SINE: return im / $sqrt(re * re + im * im);
            default: return decibels(re, im);
        endcase
    endfunction

    task automatic crossing(input figure_t figure, input real level, input real f_a, input real f_b,
                            output real found, output real re_found, output real im_found);
        real x_a, x_b, y_a, y_b, x_next, used, re, im;
        integer iteration;
        response(f_a, used, re, im);
        x_a = $ln(used);
        y_a = figure_of(figure, re, im) - level;
        response(f_b, used, re, im);
        x_b = $ln(used);
        y_b = figure_of(figure, re, im) - level;
        for (iteration = 0; iteration < 8; iteration++) begin
            x_next = x_b - y_b * (x_b - x_a) / (y_b - y_a);
            if ($abs(x_next - x_b) < 2e-5) break;
            response($exp(x_next), used, re, im);
            x_a = x_b;
            y_a = y_b;
            x_b = $ln(used);
            y_b = figure_of(figure, re, im) - level;
            if (x_b == x_a) break;
        end
        found = $exp(x_b - y_b * (x_b - x_a) / (y_b - y_a));
        re_found = re;
        im_found = im;
    endtask

    // MEASUREMENTS
    real f_guess, f0, fc, peak_db, f_low, f_high, q, used, re, im, level, lowest, highest;
    integer i, code;
    logic verbose = 1'b0;
    logic first;
    string part = "all";

    initial begin
        if ($value$plusargs("vdd=%f", vdd_dc)) ;
        if ($value$plusargs("vmid=%f", vmid_dc)) ;
        if ($value$plusargs("code=%d", code)) trim = code;
        verbose = $test$plusargs("verbose");
        if ($value$plusargs("part=%s", part)) ;
        dt = dut.step_ns * 1e-9;
        vin = vmid_dc;
        vmid = vmid_dc;
        vdd = vdd_dc;
        amplitude = 0.1;
        #(dut.step_ns - 0.5);

        f_guess = 1.0 / (2.0 * pi * dut.rtrim_ohm[trim] * $sqrt(dut.c1 * dut.c2));

        // The figures can run as four processes: +part=main, and +part=ap0, ap1 and ap2, which
        // share the all-pass points by turns. The default runs them all in one.
        if (part == "all" || part == "main") begin

        // LOW-PASS F0
        sel = 3'b001;
        crossing(PHASE, -90.0, 0.97 * f_guess, 1.03 * f_guess, f0, re, im);
        $display("f0_model_khz = %.6g", f0 / 1e3);

        // BAND-PASS Q
        sel = 3'b100;
        crossing(SINE, 0.0, 0.97 * f0, 1.03 * f0, fc, re, im);
        response(fc, used, re, im);
        peak_db = decibels(re, im);
        crossing(LEVEL, peak_db - 3.0103, 0.60 * fc, 0.64 * fc, f_low, re, im);
        crossing(LEVEL, peak_db - 3.0103, 1.56 * fc, 1.68 * fc, f_high, re, im);
        q = $sqrt(f_low * f_high) / (f_high - f_low);
        $display("bp_peak_model_db = %.6g", peak_db);
        $display("q_model = %.6g", q);

        end

        // ALL-PASS RIPPLE
        if (part != "main") begin
        sel = 3'b111;
        first = 1'b1;
        for (i = 0; i <= 20; i++) begin
            if (part == "all" || part == $sformatf("ap%0d", i % 3)) begin
                response(1e3 * 500.0 ** (i / 20.0), used, re, im);
                level = decibels(re, im);
                if (verbose) $display("ap %.6g Hz %.6g dB %.6g deg", used, level, degrees(re, im));
                if (first || level < lowest) lowest = level;
                if (first || level > highest) highest = level;
                first = 1'b0;
            end
        end
        $display("ap_highest_model_db = %.6g", highest);
        $display("ap_lowest_model_db = %.6g", lowest);
        if (part == "all") $display("ap_ripple_model_db = %.6g", highest - lowest);
        end

        // SUPPLY REJECTION
        if (part == "all" || part == "main") begin
        sel = 3'b001;
        vin = vmid_dc;
        on_supply = 1'b1;
        amplitude = 0.01;
        response(10e3, used, re, im);
        $display("psrr_10k_model_db = %.6g", -decibels(re, im));
        response(1e6, used, re, im);
        $display("psrr_1m_model_db = %.6g", -decibels(re, im));
        end
        $finish;
    end

endmodule
