// Behavioural model of the ISORA regulator, with the ports of the isora subcircuit.
`include "constants.vams"
`include "disciplines.vams"

module isora_va(vin, gnd, vout, vref, trim4, trim3, trim2, trim1, trim0);
inout vin, gnd, vout, vref, trim4, trim3, trim2, trim1, trim0;
electrical vin, gnd, vout, vref, trim4, trim3, trim2, trim1, trim0;
electrical voe, z, fb, vsg_static, vsg_buffer, vin_error, vout_error, tap_rail, ea_supply;

// OPERATING POINT
parameter real vin_nominal = 1.645;
parameter real vout_nominal = 1.2;

// ERROR AMPLIFIER
parameter real ea_gm = 58u;
parameter real ea_output_resistance = 6.4M;
parameter real ea_output_capacitance = 0.2p;
parameter real ea_current_limit = 3u;
parameter real ea_offset = 0;                   // fb - vref where no current leaves the amplifier
parameter real ea_output_rest = 0.94;
parameter real ea_supply_conductance = 0;
parameter real ea_supply_capacitance = 0;
parameter real ea_supply_time = 0;

// RZ-CZ AT VOE
parameter real rz = 2.6k;
parameter real cz = 70p;

// BOOSTERS
parameter real boost_droop_gm = 450u;
parameter real boost_droop_band = 30m;
parameter real boost_droop_width = 5m;
parameter real boost_droop_limit = 60u;
parameter real boost_droop_voe_share = 0.5;     // current into voe per current into z
parameter real boost_overshoot_gm = 300u;
parameter real boost_overshoot_band = 60m;
parameter real boost_overshoot_width = 5m;
parameter real boost_overshoot_limit = 40u;
parameter real boost_overshoot_voe_share = 0.6;

// BUFFER
parameter real buffer_current_scale = 10m;      // pass current the buffer asks for against voe
parameter real buffer_threshold = 0.9;
parameter real buffer_slope = 30m;
parameter real buffer_pole_time = 8n;
parameter real gate_vin_error = 0;              // VSG per volt of VIN
parameter real gate_vin_error_rate = 0;         // VSG per V/s of VIN
parameter real gate_vin_error_time = 0;
parameter real gate_vout_error = 0;             // VSG per volt of VOUT
parameter real gate_vout_error_rate = 0;
parameter real gate_vout_error_time = 0;

// PASS DEVICE
parameter real pass_current_scale = 10m;
parameter real pass_threshold = 0.8;
parameter real pass_slope = 40m;
parameter real pass_lambda = 0.13;
parameter real pass_vsd_nominal = 0.445;
parameter real pass_cgd = 0.7p;
parameter real pass_cdb = 3.7p;

// OUTPUT NODE
parameter real output_capacitance = 2p;

// DIVIDER AND TAP TREE
parameter real divider_resistance = 100k;
parameter real divider_source_resistance = 27k;
parameter real cff = 4.2p;
parameter real cfb = 0.3p;
parameter real tap_capacitance = 0.6p;
parameter real tap_rail_time = 2.5u;
parameter real trim_width = 20m;
parameter real divider_ratio_0 = 2.306;
parameter real divider_ratio_1 = 2.312;
parameter real divider_ratio_2 = 2.317;
parameter real divider_ratio_3 = 2.323;
parameter real divider_ratio_4 = 2.329;
parameter real divider_ratio_5 = 2.335;
parameter real divider_ratio_6 = 2.340;
parameter real divider_ratio_7 = 2.346;
parameter real divider_ratio_8 = 2.352;
parameter real divider_ratio_9 = 2.358;
parameter real divider_ratio_10 = 2.364;
parameter real divider_ratio_11 = 2.370;
parameter real divider_ratio_12 = 2.376;
parameter real divider_ratio_13 = 2.382;
parameter real divider_ratio_14 = 2.388;
parameter real divider_ratio_15 = 2.394;
parameter real divider_ratio_16 = 2.400;
parameter real divider_ratio_17 = 2.406;
parameter real divider_ratio_18 = 2.412;
parameter real divider_ratio_19 = 2.418;
parameter real divider_ratio_20 = 2.425;
parameter real divider_ratio_21 = 2.431;
parameter real divider_ratio_22 = 2.437;
parameter real divider_ratio_23 = 2.444;
parameter real divider_ratio_24 = 2.450;
parameter real divider_ratio_25 = 2.456;
parameter real divider_ratio_26 = 2.463;
parameter real divider_ratio_27 = 2.469;
parameter real divider_ratio_28 = 2.476;
parameter real divider_ratio_29 = 2.482;
parameter real divider_ratio_30 = 2.489;
parameter real divider_ratio_31 = 2.495;

real b0, b1, b2, b3, b4, fraction, ratio;
real delta, ea_current, droop, overshoot;
real buffer_current, pass_target, vsg, vsd, pass_current;

// Weight of one code for smooth trim bits: the product of each bit's level or its complement
analog function real code_weight;
    input code, q4, q3, q2, q1, q0;
    integer code;
    real q4, q3, q2, q1, q0;
    begin
        code_weight = ((code & 16) ? q4 : 1 - q4) * ((code & 8) ? q3 : 1 - q3)
            * ((code & 4) ? q2 : 1 - q2) * ((code & 2) ? q1 : 1 - q1) * ((code & 1) ? q0 : 1 - q0);
    end
endfunction

analog function real ekv;
    input v, scale, threshold, slope;
    real v, scale, threshold, slope, x, f;
    begin
        x = (v - threshold) / (2 * slope);
        f = (x > 30) ? x : ln(1 + exp(x));
        ekv = scale * f * f;
    end
endfunction

analog function real soft_step;
    input x, gm, band, width, limit;
    real x, gm, band, width, limit, y, linear;
    begin
        y = (x - band) / width;
        linear = gm * width * ((y > 30) ? y : ln(1 + exp(y)));
        soft_step = limit * tanh(linear / limit);
    end
endfunction

analog begin

    // TRIM CODE
    b4 = 0.5 * (1 + tanh((V(trim4, gnd) - 0.5 * V(vin, gnd)) / trim_width));
    b3 = 0.5 * (1 + tanh((V(trim3, gnd) - 0.5 * V(vin, gnd)) / trim_width));
    b2 = 0.5 * (1 + tanh((V(trim2, gnd) - 0.5 * V(vin, gnd)) / trim_width));
    b1 = 0.5 * (1 + tanh((V(trim1, gnd) - 0.5 * V(vin, gnd)) / trim_width));
    b0 = 0.5 * (1 + tanh((V(trim0, gnd) - 0.5 * V(vin, gnd)) / trim_width));

    fraction = code_weight(0, b4, b3, b2, b1, b0) / divider_ratio_0
        + code_weight(1, b4, b3, b2, b1, b0) / divider_ratio_1
        + code_weight(2, b4, b3, b2, b1, b0) / divider_ratio_2
        + code_weight(3, b4, b3, b2, b1, b0) / divider_ratio_3
        + code_weight(4, b4, b3, b2, b1, b0) / divider_ratio_4
        + code_weight(5, b4, b3, b2, b1, b0) / divider_ratio_5
        + code_weight(6, b4, b3, b2, b1, b0) / divider_ratio_6
        + code_weight(7, b4, b3, b2, b1, b0) / divider_ratio_7
        + code_weight(8, b4, b3, b2, b1, b0) / divider_ratio_8
        + code_weight(9, b4, b3, b2, b1, b0) / divider_ratio_9
        + code_weight(10, b4, b3, b2, b1, b0) / divider_ratio_10
        + code_weight(11, b4, b3, b2, b1, b0) / divider_ratio_11
        + code_weight(12, b4, b3, b2, b1, b0) / divider_ratio_12
        + code_weight(13, b4, b3, b2, b1, b0) / divider_ratio_13
        + code_weight(14, b4, b3, b2, b1, b0) / divider_ratio_14
        + code_weight(15, b4, b3, b2, b1, b0) / divider_ratio_15
        + code_weight(16, b4, b3, b2, b1, b0) / divider_ratio_16
        + code_weight(17, b4, b3, b2, b1, b0) / divider_ratio_17
        + code_weight(18, b4, b3, b2, b1, b0) / divider_ratio_18
        + code_weight(19, b4, b3, b2, b1, b0) / divider_ratio_19
        + code_weight(20, b4, b3, b2, b1, b0) / divider_ratio_20
        + code_weight(21, b4, b3, b2, b1, b0) / divider_ratio_21
        + code_weight(22, b4, b3, b2, b1, b0) / divider_ratio_22
        + code_weight(23, b4, b3, b2, b1, b0) / divider_ratio_23
        + code_weight(24, b4, b3, b2, b1, b0) / divider_ratio_24
        + code_weight(25, b4, b3, b2, b1, b0) / divider_ratio_25
        + code_weight(26, b4, b3, b2, b1, b0) / divider_ratio_26
        + code_weight(27, b4, b3, b2, b1, b0) / divider_ratio_27
        + code_weight(28, b4, b3, b2, b1, b0) / divider_ratio_28
        + code_weight(29, b4, b3, b2, b1, b0) / divider_ratio_29
        + code_weight(30, b4, b3, b2, b1, b0) / divider_ratio_30
        + code_weight(31, b4, b3, b2, b1, b0) / divider_ratio_31;
    ratio = 1 / fraction;

    // DIVIDER AND FB
    // The string is its Thevenin source at fb, and its own current is a conductance on VOUT.
    I(vout, gnd) <+ V(vout, gnd) / divider_resistance;
    I(fb, gnd) <+ (V(fb, gnd) - V(vout, gnd) / ratio) / divider_source_resistance;
    I(vout, fb) <+ cff * ddt(V(vout, fb));
    I(fb, gnd) <+ cfb * ddt(V(fb, gnd));

    // TAP TREE
    // The switch drivers sit on a filtered copy of VIN, which reaches fb through the switch gates.
    I(tap_rail, gnd) <+ V(tap_rail, gnd) - V(vin, gnd) + tap_rail_time * ddt(V(tap_rail, gnd));
    I(fb, gnd) <+ -tap_capacitance * ddt(V(tap_rail, gnd));

    // ERROR AMPLIFIER
    delta = V(vref, gnd) - V(fb, gnd) + ea_offset;
    ea_current = ea_current_limit * tanh(ea_gm * delta / ea_current_limit);
    I(voe, gnd) <+ -ea_current;
    I(voe, gnd) <+ (V(voe, gnd) - ea_output_rest) / ea_output_resistance;
    I(voe, gnd) <+ ea_output_capacitance * ddt(V(voe, gnd));

    // Supply current into voe, which the node ea_supply carries as a voltage
    I(ea_supply, gnd) <+ V(ea_supply, gnd) + ea_supply_time * ddt(V(ea_supply, gnd))
        - ea_supply_conductance * (V(vin, gnd) - vin_nominal) - ea_supply_capacitance * ddt(V(vin, gnd));
    I(voe, gnd) <+ -V(ea_supply, gnd);

    // RZ-CZ AT VOE
    I(voe, z) <+ V(voe, z) / rz;
    I(z, gnd) <+ cz * ddt(V(z, gnd));

    // BOOSTERS
    droop = soft_step(V(vref, gnd) - V(fb, gnd), boost_droop_gm, boost_droop_band, boost_droop_width, boost_droop_limit);
    overshoot = soft_step(V(fb, gnd) - V(vref, gnd), boost_overshoot_gm, boost_overshoot_band, boost_overshoot_width, boost_overshoot_limit);
    I(z, gnd) <+ overshoot - droop;
    I(voe, gnd) <+ boost_overshoot_voe_share * overshoot - boost_droop_voe_share * droop;

    // BUFFER
    // vsg_static solves pass(VSG) = buffer(voe), which is what the flipped follower settles to.
    buffer_current = ekv(V(voe, gnd), buffer_current_scale, buffer_threshold, buffer_slope);
    pass_target = ekv(V(vsg_static, gnd), pass_current_scale, pass_threshold, pass_slope);
    I(vsg_static, gnd) <+ (pass_target - buffer_current) / (pass_current_scale * 1e-3);
    I(vsg_buffer, gnd) <+ V(vsg_buffer, gnd) - V(vsg_static, gnd) + buffer_pole_time * ddt(V(vsg_buffer, gnd));

    // GATE TRACKING OF VIN AND VOUT
    I(vin_error, gnd) <+ V(vin_error, gnd) + gate_vin_error_time * ddt(V(vin_error, gnd))
        - gate_vin_error * (V(vin, gnd) - vin_nominal) - gate_vin_error_rate * ddt(V(vin, gnd));
    I(vout_error, gnd) <+ V(vout_error, gnd) + gate_vout_error_time * ddt(V(vout_error, gnd))
        - gate_vout_error * (V(vout, gnd) - vout_nominal) - gate_vout_error_rate * ddt(V(vout, gnd));

    // PASS DEVICE
    vsg = V(vsg_buffer, gnd) + V(vin_error, gnd) + V(vout_error, gnd);
    vsd = V(vin, vout);
    pass_current = ekv(vsg, pass_current_scale, pass_threshold, pass_slope) * (1 + pass_lambda * (vsd - pass_vsd_nominal));
    I(vin, vout) <+ pass_current;
    I(vin, vout) <+ pass_cdb * ddt(vsd);
    I(vout, gnd) <+ pass_cgd * ddt(V(vout, gnd) - V(vin, gnd) + vsg);

    // OUTPUT NODE
    I(vout, gnd) <+ output_capacitance * ddt(V(vout, gnd));
end
endmodule
