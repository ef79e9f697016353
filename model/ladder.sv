`timescale 1ns / 1ps

// Real-number model of the Midlad ladder: seven CDTA integrators on their z-node capacitors, the bridging
// capacitors, the terminations, the output stage and the DC test mode.
//
// Each state k is the voltage v[k] of its z node, taken from the unit's zero-current level. Unit k drives
//   x+ = d g_p (f_p(v) - tau_p dv/dt)      into the p input of state k+1 (S7: its own n input)
//   x- = -d g_n (f_n(v) - tau_n dv/dt)     into the p input of state k-1 (S1: its own p input)
// where f(v) = v + k2 v^2 + k3 v^3 is the static shape of the output current against z, tau is the z-node pole
// to first order in w tau (negative for a lead), and d = 1 / (1 + g_o r_path) is the share of the output
// current that reaches the next p input through the series gate. Every z node obeys
//   sum_j C[k][j] dv[j]/dt = i_p[k] - i_n[k] - g_z[k] v[k]
// The tau terms are transcapacitances from the driving z node, so they join C in the mass matrix M, and the
// model steps M dv/dt = i(v) by fourth-order Runge-Kutta with iin held over each step.

module ladder (
    input  real        iin,
    input  logic [6:0] sel,
    input  logic       level,
    input  logic       active,
    output real        vout,
    output real        ipad
);

    localparam int N = 7;
    localparam real G0 = 650e-6;
    localparam real A_Z = 0.70;
    localparam real FORCE_STEP = 0.06;

    // conditions and solver
    real vdd;
    real step_ns;

    // units
    real g_p [1:N];
    real g_n [1:N];
    real k2_p [1:N];
    real k3_p [1:N];
    real k2_n [1:N];
    real k3_n [1:N];
    real g_o [1:N];
    real r_path [1:N];
    real g_z [1:N];
    real tau_p [1:N];
    real tau_n [1:N];
    real vz0 [1:N];

    // capacitors: z node to ground with the unit's parasitics, and the bridges z1-z3, z3-z5, z5-z7
    real c_z [1:N];
    real c_b [1:3];

    // output stage: vout per volt on z7, its pole, and its rest level
    real a_out;
    real tau_out;
    real vout_rest;

    // state
    real v [1:N];
    real w_out;
    real m_inv [1:N][1:N];
    real trial [1:N];
    real node_i [1:N];
    real rate [1:4][1:N];
    int  forced;
    real v_force;
    bit  ready = 0;

    // nominal parameters: g0, the synthesised capacitors, ideal units and an ideal output stage at 4 kOhm
    task automatic set_nominal();
        real c_nom [1:N];
        c_nom = '{13.3437e-12, 15.4667e-12, 30.4038e-12, 25.9723e-12, 28.2522e-12, 10.9804e-12, 9.3897e-12};
        vdd = 1.8;
        step_ns = 0.5;
        for (int k = 1; k <= N; k++) begin
            g_p[k] = G0;
            g_n[k] = G0;
            k2_p[k] = 0.0;
            k3_p[k] = 0.0;
            k2_n[k] = 0.0;
            k3_n[k] = 0.0;
            g_o[k] = 0.0;
            r_path[k] = 0.0;
            g_z[k] = 0.0;
            tau_p[k] = 0.0;
            tau_n[k] = 0.0;
            vz0[k] = A_Z * vdd;
            c_z[k] = c_nom[k];
        end
        c_b = '{11.0169e-12, 2.5832e-12, 20.2649e-12};
        a_out = 4.0e3 * 2.0 * G0;
        tau_out = 0.0;
        vout_rest = vdd / 2.0;
    endtask

    // parameter file: lines of "name unit value", unit 0 for all seven (or for a scalar), 1 to 7 for one
    task automatic load(input string path);
        int fd;
        int unit;
        int count;
        real value;
        string name;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "ladder: cannot open %s", path);
        while ($fscanf(fd, "%s %d %f", name, unit, value) == 3) begin
            if (name == "c_b" && unit > 3)
                $fatal(1, "ladder: there are three bridges, not %0d", unit);
            count = 0;
            for (int k = 1; k <= N; k++) begin
                if (unit == 0 || unit == k) begin
                    count++;
                    if (name == "g_p")
                        g_p[k] = value;
                    else if (name == "g_n")
                        g_n[k] = value;
                    else if (name == "k2_p")
                        k2_p[k] = value;
                    else if (name == "k3_p")
                        k3_p[k] = value;
                    else if (name == "k2_n")
                        k2_n[k] = value;
                    else if (name == "k3_n")
                        k3_n[k] = value;
                    else if (name == "g_o")
                        g_o[k] = value;
                    else if (name == "r_path")
                        r_path[k] = value;
                    else if (name == "g_z")
                        g_z[k] = value;
                    else if (name == "tau_p")
                        tau_p[k] = value;
                    else if (name == "tau_n")
                        tau_n[k] = value;
                    else if (name == "vz0")
                        vz0[k] = value;
                    else if (name == "c_z")
                        c_z[k] = value;
                    else if (name == "c_b") begin
                        if (k <= 3)
                            c_b[k] = value;
                    end
                    else if (name == "vdd")
                        vdd = value;
                    else if (name == "a_out")
                        a_out = value;
                    else if (name == "tau_out")
                        tau_out = value;
                    else if (name == "vout_rest")
                        vout_rest = value;
                    else if (name == "step_ns")
                        step_ns = value;
                    else
                        $fatal(1, "ladder: unknown parameter %s in %s", name, path);
                end
            end
            if (count == 0)
                $fatal(1, "ladder: %s names unit %0d", name, unit);
        end
        if (!$feof(fd))
            $fatal(1, "ladder: unreadable line in %s", path);
        $fclose(fd);
    endtask

    // share of an output current that reaches the next p input
    function real share(input int k);
        return 1.0 / (1.0 + g_o[k] * r_path[k]);
    endfunction

    // g of x+ that a read of state k through the pad should return
    function automatic real g_read(input int k);
        return share(k) * g_p[k];
    endfunction

    function real shape(input real x, input real k2, input real k3);
        return x + k2 * x * x + k3 * x * x * x;
    endfunction

    function real x_plus(input int k, input real x);
        return share(k) * g_p[k] * shape(x, k2_p[k], k3_p[k]);
    endfunction

    function real x_minus(input int k, input real x);
        return -share(k) * g_n[k] * shape(x, k2_n[k], k3_n[k]);
    endfunction

    function bit diverted(input int k);
        return k == forced;
    endfunction

    // static currents into each z node at the trial state, with the diverted state's outputs taken out
    task currents(input real drive);
        real xp [1:N];
        real xn [1:N];
        for (int k = 1; k <= N; k++) begin
            xp[k] = diverted(k) ? 0.0 : x_plus(k, trial[k]);
            xn[k] = diverted(k) ? 0.0 : x_minus(k, trial[k]);
        end
        node_i[1] = drive + xn[1] + xn[2];
        for (int k = 2; k < N; k++)
            node_i[k] = xp[k - 1] + xn[k + 1];
        node_i[N] = xp[N - 1] - xp[N];
        for (int k = 1; k <= N; k++)
            node_i[k] -= g_z[k] * trial[k];
        if (forced != 0)
            node_i[forced] = 0.0;
    endtask

    // mass matrix: capacitors, and the tau terms as transcapacitances from the driving z node
    task automatic rebuild();
        real m [1:N][1:N];
        real a [1:N][1:2*N];
        real pivot;
        real factor;
        int  best;
        for (int r = 1; r <= N; r++)
            for (int c = 1; c <= N; c++)
                m[r][c] = 0.0;
        for (int k = 1; k <= N; k++)
            m[k][k] = c_z[k];
        for (int b = 1; b <= 3; b++) begin
            m[2*b - 1][2*b - 1] += c_b[b];
            m[2*b + 1][2*b + 1] += c_b[b];
            m[2*b - 1][2*b + 1] -= c_b[b];
            m[2*b + 1][2*b - 1] -= c_b[b];
        end
        for (int k = 1; k <= N; k++) begin
            if (!diverted(k)) begin
                if (k < N)
                    m[k + 1][k] += share(k) * g_p[k] * tau_p[k];
                else
                    m[N][N] -= share(k) * g_p[k] * tau_p[k];
                if (k > 1)
                    m[k - 1][k] -= share(k) * g_n[k] * tau_n[k];
                else
                    m[1][1] -= share(k) * g_n[k] * tau_n[k];
            end
        end
        if (forced != 0)
            for (int c = 1; c <= N; c++)
                m[forced][c] = (c == forced) ? 1.0 : 0.0;

        // inverse by Gauss-Jordan with partial pivoting
        for (int r = 1; r <= N; r++)
            for (int c = 1; c <= 2*N; c++)
                a[r][c] = (c <= N) ? m[r][c] : ((c - N == r) ? 1.0 : 0.0);
        for (int c = 1; c <= N; c++) begin
            best = c;
            for (int r = c + 1; r <= N; r++)
                if ((a[r][c] < 0 ? -a[r][c] : a[r][c]) > (a[best][c] < 0 ? -a[best][c] : a[best][c]))
                    best = r;
            if (a[best][c] == 0.0)
                $fatal(1, "ladder: singular mass matrix");
            for (int j = 1; j <= 2*N; j++) begin
                factor = a[c][j];
                a[c][j] = a[best][j];
                a[best][j] = factor;
            end
            pivot = a[c][c];
            for (int j = 1; j <= 2*N; j++)
                a[c][j] /= pivot;
            for (int r = 1; r <= N; r++) begin
                if (r != c) begin
                    factor = a[r][c];
                    for (int j = 1; j <= 2*N; j++)
                        a[r][j] -= factor * a[c][j];
                end
            end
        end
        for (int r = 1; r <= N; r++)
            for (int c = 1; c <= N; c++)
                m_inv[r][c] = a[r][c + N];
    endtask

    // dv/dt at the trial state, into rate[stage]
    task slope(input real drive, input int stage);
        currents(drive);
        for (int r = 1; r <= N; r++) begin
            rate[stage][r] = 0.0;
            for (int c = 1; c <= N; c++)
                rate[stage][r] += m_inv[r][c] * node_i[c];
        end
    endtask

    // every z node at its zero-current level, the output at rest
    task automatic reset();
        for (int k = 1; k <= N; k++)
            v[k] = 0.0;
        w_out = 0.0;
        if (forced != 0)
            v[forced] = v_force;
    endtask

    // test mode: the selected state's outputs go to the pad and the dump, and its z is forced
    task automatic select_state();
        forced = 0;
        if (active)
            for (int k = 1; k <= N; k++)
                if (sel[k - 1])
                    forced = k;
        if (forced != 0) begin
            v_force = (A_Z + (level ? 0.5 : -0.5) * FORCE_STEP) * vdd - vz0[forced];
            v[forced] = v_force;
        end
        rebuild();
        outputs();
    endtask

    task automatic outputs();
        vout = vout_rest + a_out * w_out;
        ipad = (forced != 0) ? x_plus(forced, v[forced]) : 0.0;
    endtask

    // parameters from +ladder_parameters=FILE when given, else the nominal design
    initial begin
        string path;
        forced = 0;
        set_nominal();
        if ($value$plusargs("ladder_parameters=%s", path))
            load(path);
        ready = 1;
        select_state();
        reset();
        outputs();
    end

    always @(sel or level or active)
        if (ready)
            select_state();

    // fourth-order Runge-Kutta step, then the output stage's pole
    always begin : step
        real h;
        real drive;
        wait (ready);
        #(step_ns);
        h = step_ns * 1e-9;
        drive = iin;
        for (int k = 1; k <= N; k++) trial[k] = v[k];
        slope(drive, 1);
        for (int k = 1; k <= N; k++) trial[k] = v[k] + 0.5 * h * rate[1][k];
        slope(drive, 2);
        for (int k = 1; k <= N; k++) trial[k] = v[k] + 0.5 * h * rate[2][k];
        slope(drive, 3);
        for (int k = 1; k <= N; k++) trial[k] = v[k] + h * rate[3][k];
        slope(drive, 4);
        for (int k = 1; k <= N; k++)
            v[k] += h / 6.0 * (rate[1][k] + 2.0 * rate[2][k] + 2.0 * rate[3][k] + rate[4][k]);
        if (tau_out > 0.0)
            w_out += (1.0 - $exp(-h / tau_out)) * (v[N] - w_out);
        else
            w_out = v[N];
        outputs();
    end

endmodule
