`include "constants.vams"
`include "disciplines.vams"

// ccii- at its pins: x follows y through the follower loop's admittance
//   Y(s) = g_hf (1 + w_z / s) / (1 + s / w_f), flattened below w_l to g_dc,
// the loop's current is conveyed to z through one pole, iz = ai ix / (1 + s / w_c) + iz0,
// and the y-to-x offset is moved by the trim dac's six bit weights
module ccii_va(vdd, vss, y, x, z, trim5, trim4, trim3, trim2, trim1, trim0);
    inout vdd, vss, y, x, z, trim5, trim4, trim3, trim2, trim1, trim0;
    electrical vdd, vss, y, x, z, trim5, trim4, trim3, trim2, trim1, trim0;
    electrical fast, slow, conveyed, follower_noise, bias_noise;

    // follower loop
    parameter real g_hf = 2.75e-3 from (0:inf);
    parameter real f_z = 19e6 from (0:inf);
    parameter real f_f = 200e6 from (0:inf);
    parameter real g_dc = 1.0 from (0:inf);
    parameter real c_x = 0.3e-12 from [0:inf);

    // y to x
    parameter real av = 1.0;
    parameter real y_ref = 1.5;
    parameter real vos = 0.0;
    parameter real w0 = 0.6e-3;
    parameter real w1 = 1.2e-3;
    parameter real w2 = 2.4e-3;
    parameter real w3 = 4.8e-3;
    parameter real w4 = 9.6e-3;
    parameter real w5 = 19.2e-3;

    // conveyor
    parameter real ai = -1.0;
    parameter real f_c = 1e9 from (0:inf);
    parameter real iz0 = 0.0;

    // noise: white input current, the follower's voltage at x, and a low-frequency current below f_low
    parameter real in_white = 6e-12 from [0:inf);
    parameter real e_n = 0.0 from [0:inf);
    parameter real in_low = 0.0 from [0:inf);
    parameter real f_low = 10e3 from (0:inf);

    parameter real i_supply = 0.7e-3 from [0:inf);

    // the conveyed current is carried as a voltage on 1 kOhm
    localparam real r_scale = 1e3;
    // trim pins are logic levels against half the supply, within 50 mV
    localparam real v_soft = 0.05;

    real half, b0, b1, b2, b3, b4, b5, trim, target, error, w_l, loop;

    analog begin
        half = 0.5 * V(vdd, vss);
        b0 = 0.5 * (1 + tanh((V(trim0, vss) - half) / v_soft));
        b1 = 0.5 * (1 + tanh((V(trim1, vss) - half) / v_soft));
        b2 = 0.5 * (1 + tanh((V(trim2, vss) - half) / v_soft));
        b3 = 0.5 * (1 + tanh((V(trim3, vss) - half) / v_soft));
        b4 = 0.5 * (1 + tanh((V(trim4, vss) - half) / v_soft));
        b5 = 0.5 * (1 + tanh((V(trim5, vss) - half) / v_soft));

        // code 32 is no correction
        trim = w5 * (b5 - 1) + w4 * b4 + w3 * b3 + w2 * b2 + w1 * b1 + w0 * b0;
        target = V(y, vss) + (av - 1) * (V(y, vss) - y_ref) + vos + trim;
        error = V(x, vss) - target - V(follower_noise, vss);

        // fast path's pole
        I(fast, vss) <+ V(fast, vss) - error + ddt(V(fast, vss)) / (`M_TWO_PI * f_f);

        // slow path's integrator, with the leak that sets g_dc
        w_l = `M_TWO_PI * f_z / max(g_dc / g_hf - 1, 1e-3);
        I(slow, vss) <+ ddt(V(slow, vss)) + w_l * V(slow, vss) - `M_TWO_PI * f_z * V(fast, vss);

        loop = g_hf * (V(fast, vss) + V(slow, vss));
        I(x, vss) <+ loop + c_x * ddt(V(x, vss));
        I(x, vss) <+ white_noise(in_white * in_white, "white");

        // noise voltages on 1 Ohm, the low-frequency one through its pole; every internal node is
        // written against vss, because ngspice's noise analysis drops the ddt of a node against ground
        I(follower_noise, vss) <+ V(follower_noise, vss) + white_noise(e_n * e_n, "follower");
        I(bias_noise, vss) <+ V(bias_noise, vss) + ddt(V(bias_noise, vss)) / (`M_TWO_PI * f_low)
            + white_noise(in_low * in_low, "bias");
        I(x, vss) <+ V(bias_noise, vss);

        // conveyor's pole
        I(conveyed, vss) <+ V(conveyed, vss) - r_scale * loop + ddt(V(conveyed, vss)) / (`M_TWO_PI * f_c);
        I(z, vss) <+ ai * V(conveyed, vss) / r_scale + iz0;

        I(vdd, vss) <+ i_supply;
    end
endmodule
