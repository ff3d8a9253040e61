// Timed real-number model of the cicbiquad filter, integrated by Heun's method at a fixed step.
`timescale 1ns/1ps

module cicbiquad_model #(
    parameter real step_ns = 5.0,

    // TRIM TABLES
    // rtrim cell (Ru) and rtrims cell (Ru/24) from a to b at each code, ohm
    parameter real rtrim_0 = 96.95e3,   rtrim_1 = 104.71e3,  rtrim_2 = 112.46e3,  rtrim_3 = 120.22e3,
    parameter real rtrim_4 = 127.98e3,  rtrim_5 = 135.73e3,  rtrim_6 = 143.49e3,  rtrim_7 = 151.24e3,
    parameter real rtrim_8 = 159.0e3,   rtrim_9 = 166.76e3,  rtrim_10 = 174.51e3, rtrim_11 = 182.27e3,
    parameter real rtrim_12 = 190.02e3, rtrim_13 = 197.78e3, rtrim_14 = 205.54e3, rtrim_15 = 213.29e3,
    parameter real rtrims_0 = 4.040e3,  rtrims_1 = 4.363e3,  rtrims_2 = 4.686e3,  rtrims_3 = 5.009e3,
    parameter real rtrims_4 = 5.332e3,  rtrims_5 = 5.655e3,  rtrims_6 = 5.979e3,  rtrims_7 = 6.302e3,
    parameter real rtrims_8 = 6.625e3,  rtrims_9 = 6.948e3,  rtrims_10 = 7.271e3, rtrims_11 = 7.594e3,
    parameter real rtrims_12 = 7.918e3, rtrims_13 = 8.241e3, rtrims_14 = 8.564e3, rtrims_15 = 8.887e3,

    // NETWORK CAPACITORS
    parameter real c1 = 10e-12,         // z- to w
    parameter real c2 = 10e-12,         // y+ to the V2 node, through Rs2
    parameter real cv = 10e-12,         // V2 node to vss
    parameter real cx = 5e-12,          // x to vss, drawn, wiring and port
    parameter real cn = 5e-12,          // y- to vss, through Rn
    parameter real cw = 0.0,            // w to vss, wiring, port and outbuf input
    parameter real cyp = 0.0,           // y+ to vss, wiring and port
    parameter real cym = 0.0,           // y- to vss, wiring and port

    // STRING DELAYS
    // Each resistor string is a distributed RC line, so its far end reaches the near end late.
    parameter real tau_r1 = 0.0,        // V3 seen at w
    parameter real tau_r2 = 0.0,        // V1 seen at x
    parameter real tau_rb = 0.0,        // V1 seen at y-
    parameter real tau_rc = 0.0,        // V3 seen at x

    // SOURCE AND INPUT GATES
    parameter real r_source = 0.0,      // driver of the in pin
    parameter real r_on_in = 0.0,       // insel gate to in
    parameter real r_on_mid = 0.0,      // insel gate to vmid

    // CONVEYOR
    parameter real gain_yp = 1.0,       // y+ over w
    parameter real tau_yp = 2e-9,
    parameter real gain_ym = 1.0,       // y- over w
    parameter real tau_ym = 2e-9,
    parameter real gain_iyp = 1.0,      // x port current over y+ port current
    parameter real gain_iym = -1.0,     // x port current over y- port current
    parameter real g_x = 0.0,           // x port output conductance
    parameter real gain_z = 1.0,        // -(z- less vmid) over (x less vmid), zbuf and zinv
    parameter real tau_z = 2e-9,

    // OUTPUT BUFFER
    parameter real gain_out = 1.0,
    parameter real tau_out = 2e-9,

    // SUPPLY TRANSFER
    // Each path is a DC term on the supply's departure from vdd_ref and a coupling term on its slope.
    parameter real vdd_ref = 3.3,
    parameter real psr_yp_dc = 0.0,     // V/V
    parameter real psr_yp_s = 0.0,      // V per V/s
    parameter real psr_ym_dc = 0.0,
    parameter real psr_ym_s = 0.0,
    parameter real psr_zn_dc = 0.0,
    parameter real psr_zn_s = 0.0,
    parameter real psr_out_dc = 0.0,
    parameter real psr_out_s = 0.0,
    parameter real psr_x_dc = 0.0,      // A/V into x, conveyor copies
    parameter real psr_x_s = 0.0,       // A per V/s
    parameter real psr_net_x_dc = 0.0,  // A/V into x, trim rail and resistor strings
    parameter real psr_net_x_s = 0.0,
    parameter real psr_net_w_dc = 0.0,  // A/V into w, trim rail and resistor strings
    parameter real psr_net_w_s = 0.0
) (
    input  logic [2:0] sel,    // bit 2 V1 (band-pass), bit 1 V2 (high-pass), bit 0 V3 (low-pass)
    input  logic [3:0] trim,   // f0 code, 8 nominal
    input  real        vin,    // volts
    input  real        vmid,   // volts
    input  real        vdd,    // volts
    output real        vout    // volts
);

    localparam real dt = step_ns * 1e-9;
    localparam real r_floor = 1e-3;     // stands in for a zero resistance
    localparam real tau_slope = 2.0 * dt;   // supply slope is read through this lag

    // POLES
    // The explicit step is stable only for poles no faster than itself, so faster ones are slowed to it.
    localparam real tau_yp_step = tau_yp > dt ? tau_yp : dt;
    localparam real tau_ym_step = tau_ym > dt ? tau_ym : dt;
    localparam real tau_z_step = tau_z > dt ? tau_z : dt;
    localparam real tau_out_step = tau_out > dt ? tau_out : dt;
    localparam real tau_r1_step = tau_r1 > dt ? tau_r1 : dt;
    localparam real tau_r2_step = tau_r2 > dt ? tau_r2 : dt;
    localparam real tau_rb_step = tau_rb > dt ? tau_rb : dt;
    localparam real tau_rc_step = tau_rc > dt ? tau_rc : dt;
    localparam bit lag_r1 = tau_r1 > 0.0;
    localparam bit lag_r2 = tau_r2 > 0.0;
    localparam bit lag_rb = tau_rb > 0.0;
    localparam bit lag_rc = tau_rc > 0.0;

    real rtrim_ohm [0:15];
    real rtrims_ohm [0:15];

    initial begin
        rtrim_ohm[0] = rtrim_0;   rtrim_ohm[1] = rtrim_1;   rtrim_ohm[2] = rtrim_2;   rtrim_ohm[3] = rtrim_3;
        rtrim_ohm[4] = rtrim_4;   rtrim_ohm[5] = rtrim_5;   rtrim_ohm[6] = rtrim_6;   rtrim_ohm[7] = rtrim_7;
        rtrim_ohm[8] = rtrim_8;   rtrim_ohm[9] = rtrim_9;   rtrim_ohm[10] = rtrim_10; rtrim_ohm[11] = rtrim_11;
        rtrim_ohm[12] = rtrim_12; rtrim_ohm[13] = rtrim_13; rtrim_ohm[14] = rtrim_14; rtrim_ohm[15] = rtrim_15;
        rtrims_ohm[0] = rtrims_0;   rtrims_ohm[1] = rtrims_1;   rtrims_ohm[2] = rtrims_2;   rtrims_ohm[3] = rtrims_3;
        rtrims_ohm[4] = rtrims_4;   rtrims_ohm[5] = rtrims_5;   rtrims_ohm[6] = rtrims_6;   rtrims_ohm[7] = rtrims_7;
        rtrims_ohm[8] = rtrims_8;   rtrims_ohm[9] = rtrims_9;   rtrims_ohm[10] = rtrims_10; rtrims_ohm[11] = rtrims_11;
        rtrims_ohm[12] = rtrims_12; rtrims_ohm[13] = rtrims_13; rtrims_ohm[14] = rtrims_14; rtrims_ohm[15] = rtrims_15;
    end

    function automatic real at_least(input real value, input real floor);
        return value > floor ? value : floor;
    endfunction

    // STATES
    real w, x, yp, ym, zn, out;         // node voltages
    real vc2, vcn;                      // across C2 (y+ side less far side) and Cn (y- side less Rn side)
    real v2;                            // V2 node, held by Cv
    real v3_at_w, v1_at_x, v1_at_ym, v3_at_x;  // input nodes through the strings
    real vdd_lag;                       // supply through tau_slope

    // Pins, and the network's conductances at them.
    logic [3:0] code = 4'd8;
    logic [2:0] mode = 3'b000;
    logic [6:0] configured = 'x;
    real g1, g2, g3, g_r1, g_r2, g_rb, g_rc, g_rs2, g_rn;
    real a1, a3, k1, k3, in_rest, in_vin, in_x, in_w, in_ym, in_v2;
    real v1_in, v1_mid, v3_in, v3_mid, v2_mid, tau_v2, e_v2;

    task configure();
        g1 = 1.0 / at_least(mode[2] ? r_on_in : r_on_mid, r_floor);
        g2 = 1.0 / at_least(mode[1] ? r_on_in : r_on_mid, r_floor);
        g3 = 1.0 / at_least(mode[0] ? r_on_in : r_on_mid, r_floor);
        g_r1 = 1.0 / rtrim_ohm[code];
        g_r2 = 0.5 / rtrim_ohm[code];
        g_rb = 0.5 / rtrim_ohm[code];
        g_rc = 0.5 / rtrim_ohm[code];
        g_rs2 = 1.0 / rtrims_ohm[code];
        g_rn = 0.5 / rtrims_ohm[code];

        // V1 and V3 are resistive nodes: a share a of their gate side plus k times the network's pull.
        k1 = 1.0 / (g1 + g_r2 + g_rb);
        a1 = g1 * k1;
        k3 = 1.0 / (g3 + g_r1 + g_rc);
        a3 = g3 * k3;
        v1_in = mode[2] ? a1 : 0.0;
        v1_mid = mode[2] ? 0.0 : a1;
        v3_in = mode[0] ? a3 : 0.0;
        v3_mid = mode[0] ? 0.0 : a3;
        v2_mid = mode[1] ? 0.0 : g2;

        // The in pin is shared by every selected gate behind the source resistance.
        in_rest = 1.0 / at_least(r_source, r_floor);
        in_vin = in_rest;
        if (mode[2]) in_rest += g1 * (1.0 - a1);
        if (mode[1]) in_rest += g2;
        if (mode[0]) in_rest += g3 * (1.0 - a3);
        in_rest = 1.0 / in_rest;
        in_vin = in_vin * in_rest;
        in_x = in_rest * ((mode[2] ? g1 * k1 * g_r2 : 0.0) + (mode[0] ? g3 * k3 * g_rc : 0.0));
        in_ym = mode[2] ? in_rest * g1 * k1 * g_rb : 0.0;
        in_w = mode[0] ? in_rest * g3 * k3 * g_r1 : 0.0;
        in_v2 = mode[1] ? in_rest * g2 : 0.0;

        // The V2 node relaxes faster than the step through a gate's on-resistance, so it is advanced
        // by its exact exponential toward a target that moves linearly over the step.
        tau_v2 = cv / (g_rs2 + g2 * (1.0 - in_v2));
        e_v2 = $exp(-dt / tau_v2);
        configured = {mode, code};
    endtask

    // SLOPES
    real dw, dx, dyp, dym, dzn, dout, dvc2, dvcn, v2_target, dvdd_lag;
    real dv3_at_w, dv1_at_x, dv1_at_ym, dv3_at_x, far_r1, far_r2, far_rb, far_rc;
    real v1, v3, vin_node, supply, slope, i_c2, i_cn, i_yp, i_ym;

    task slopes(input real vin_now, input real vmid_now, input real vdd_now);
        // SUPPLY
        supply = vdd_now - vdd_ref;
        slope = (vdd_now - vdd_lag) * (1.0 / tau_slope);
        dvdd_lag = slope;

        // INPUT NODES
        vin_node = in_vin * vin_now + in_x * x + in_w * w + in_ym * ym + in_v2 * v2;
        v1 = v1_in * vin_node + v1_mid * vmid_now + k1 * (x * g_r2 + ym * g_rb);
        v3 = v3_in * vin_node + v3_mid * vmid_now + k3 * (w * g_r1 + x * g_rc);

        // STRING DELAYS
        dv3_at_w = (v3 - v3_at_w) * (1.0 / tau_r1_step);
        dv1_at_x = (v1 - v1_at_x) * (1.0 / tau_r2_step);
        dv1_at_ym = (v1 - v1_at_ym) * (1.0 / tau_rb_step);
        dv3_at_x = (v3 - v3_at_x) * (1.0 / tau_rc_step);
        far_r1 = lag_r1 ? v3_at_w : v3;
        far_r2 = lag_r2 ? v1_at_x : v1;
        far_rb = lag_rb ? v1_at_ym : v1;
        far_rc = lag_rc ? v3_at_x : v3;

        // FOLLOWERS
        dyp = (vmid_now + gain_yp * (w - vmid_now) + psr_yp_dc * supply + psr_yp_s * slope - yp) * (1.0 / tau_yp_step);
        dym = (vmid_now + gain_ym * (w - vmid_now) + psr_ym_dc * supply + psr_ym_s * slope - ym) * (1.0 / tau_ym_step);

        // Z PATH
        dzn = (vmid_now - gain_z * (x - vmid_now) + psr_zn_dc * supply + psr_zn_s * slope - zn) * (1.0 / tau_z_step);

        // C2 AND CN BRANCHES
        i_c2 = (yp - vc2 - v2) * g_rs2;
        i_cn = (ym - vcn) * g_rn;
        dvc2 = i_c2 * (1.0 / c2);
        dvcn = i_cn * (1.0 / cn);
        v2_target = ((yp - vc2) * g_rs2 + g2 * (vin_node - in_v2 * v2) - v2_mid * (vin_node - in_v2 * v2 - vmid_now))
                    * tau_v2 * (1.0 / cv);

        // Y PORT CURRENTS
        // Port currents flow into the conveyor, and port capacitance draws its share through the port.
        i_yp = -i_c2 - cyp * dyp;
        i_ym = (far_rb - ym) * g_rb - i_cn - cym * dym;

        // W NODE
        dw = ((far_r1 - w) * g_r1 + c1 * dzn + psr_net_w_dc * supply + psr_net_w_s * slope) * (1.0 / (c1 + cw));

        // X NODE
        dx = ((far_r2 - x) * g_r2 + (far_rc - x) * g_rc - g_x * (x - vmid_now)
              - (gain_iyp * i_yp + gain_iym * i_ym)
              + (psr_x_dc + psr_net_x_dc) * supply + (psr_x_s + psr_net_x_s) * slope) * (1.0 / cx);

        // OUTPUT
        dout = (vmid_now + gain_out * (w - vmid_now) + psr_out_dc * supply + psr_out_s * slope - out) * (1.0 / tau_out_step);
    endtask

    // HEUN STEP
    real w0, x0, yp0, ym0, zn0, out0, vc20, vcn0, v20, vdd_lag0, v3_at_w0, v1_at_x0, v1_at_ym0, v3_at_x0;
    real dw1, dx1, dyp1, dym1, dzn1, dout1, dvc21, dvcn1, v2_target1, dvdd_lag1;
    real dv3_at_w1, dv1_at_x1, dv1_at_ym1, dv3_at_x1;
    real vin_last, vmid_last, vdd_last;

    task step(input real vin_now, input real vmid_now, input real vdd_now);
        w0 = w; x0 = x; yp0 = yp; ym0 = ym; zn0 = zn; out0 = out;
        vc20 = vc2; vcn0 = vcn; v20 = v2; vdd_lag0 = vdd_lag;
        v3_at_w0 = v3_at_w; v1_at_x0 = v1_at_x; v1_at_ym0 = v1_at_ym; v3_at_x0 = v3_at_x;

        slopes(vin_last, vmid_last, vdd_last);
        dw1 = dw; dx1 = dx; dyp1 = dyp; dym1 = dym; dzn1 = dzn; dout1 = dout;
        dvc21 = dvc2; dvcn1 = dvcn; v2_target1 = v2_target; dvdd_lag1 = dvdd_lag;
        dv3_at_w1 = dv3_at_w; dv1_at_x1 = dv1_at_x; dv1_at_ym1 = dv1_at_ym; dv3_at_x1 = dv3_at_x;

        w = w0 + dt * dw1;          x = x0 + dt * dx1;
        yp = yp0 + dt * dyp1;       ym = ym0 + dt * dym1;
        zn = zn0 + dt * dzn1;       out = out0 + dt * dout1;
        vc2 = vc20 + dt * dvc21;    vcn = vcn0 + dt * dvcn1;
        v2 = v2_target1 + (v20 - v2_target1) * e_v2;
        vdd_lag = vdd_lag0 + dt * dvdd_lag1;
        v3_at_w = v3_at_w0 + dt * dv3_at_w1;      v1_at_x = v1_at_x0 + dt * dv1_at_x1;
        v1_at_ym = v1_at_ym0 + dt * dv1_at_ym1;   v3_at_x = v3_at_x0 + dt * dv3_at_x1;

        slopes(vin_now, vmid_now, vdd_now);
        w = w0 + 0.5 * dt * (dw1 + dw);           x = x0 + 0.5 * dt * (dx1 + dx);
        yp = yp0 + 0.5 * dt * (dyp1 + dyp);       ym = ym0 + 0.5 * dt * (dym1 + dym);
        zn = zn0 + 0.5 * dt * (dzn1 + dzn);       out = out0 + 0.5 * dt * (dout1 + dout);
        vc2 = vc20 + 0.5 * dt * (dvc21 + dvc2);   vcn = vcn0 + 0.5 * dt * (dvcn1 + dvcn);
        v2 = v2_target - (v2_target - v2_target1) * tau_v2 / dt
             + (v20 - v2_target1 + (v2_target - v2_target1) * tau_v2 / dt) * e_v2;
        vdd_lag = vdd_lag0 + 0.5 * dt * (dvdd_lag1 + dvdd_lag);
        v3_at_w = v3_at_w0 + 0.5 * dt * (dv3_at_w1 + dv3_at_w);
        v1_at_x = v1_at_x0 + 0.5 * dt * (dv1_at_x1 + dv1_at_x);
        v1_at_ym = v1_at_ym0 + 0.5 * dt * (dv1_at_ym1 + dv1_at_ym);
        v3_at_x = v3_at_x0 + 0.5 * dt * (dv3_at_x1 + dv3_at_x);
    endtask

    // TIME
    // The pins are read every step, so a trim or mode write acts during a run. An unknown pin keeps
    // its last known value, and until one is known the filter runs at code 8 in no mode. Every state
    // starts at rest about vmid on the first step, so the inputs may settle at time 0.
    task read_pins();
        if (!$isunknown(trim)) code = trim;
        if (!$isunknown(sel)) mode = sel;
        if ({mode, code} !== configured) configure();
    endtask

    initial begin
        #(step_ns);
        read_pins();
        w = vmid; x = vmid; yp = vmid; ym = vmid; zn = vmid; out = vmid;
        vc2 = 0.0; vcn = 0.0; v2 = vmid; vdd_lag = vdd;
        v3_at_w = vmid; v1_at_x = vmid; v1_at_ym = vmid; v3_at_x = vmid;
        vin_last = vin; vmid_last = vmid; vdd_last = vdd;
        vout = out;
        forever begin
            #(step_ns);
            read_pins();
            step(vin, vmid, vdd);
            vin_last = vin; vmid_last = vmid; vdd_last = vdd;
            vout = out;
        end
    end

endmodule
