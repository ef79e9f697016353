`timescale 1ns / 1ps

module logic_tb;

    localparam real PI = 3.14159265358979;
    localparam real SCLK_PERIOD = 100.0;
    localparam real ENABLE_LEAD = 50.0;
    localparam real READ_WAIT = 1000.0;
    localparam real CASE_TAIL = 300.0;
    localparam real RUN_LIMIT = 100000.0;
    localparam real FORCE_STEP = 0.06;
    localparam real READ_TOLERANCE = 0.005;
    localparam real VOUT_TOLERANCE = 1e-6;
    localparam real IPAD_TOLERANCE = 1e-12;
    localparam real SIGNAL_PEAK = 50e-6;
    localparam real SIGNAL_FREQ = 1.1e6;

    localparam logic [1:0] MODE_OFF = 2'b00;
    localparam logic [1:0] FORCE_LOW = 2'b01;
    localparam logic [1:0] FORCE_HIGH = 2'b10;
    localparam logic [1:0] MODE_BOTH = 2'b11;

    logic       test_en;
    logic       sclk = 1'b0;
    logic       sdata = 1'b0;
    logic [6:0] sel;
    logic       level;
    logic       active;

    real iin = 0.0;
    real vout;
    real ipad;
    real vout_normal;
    real ipad_normal;

    int  failures = 0;
    bit  watching = 0;
    int  samples;
    real worst_vout;
    real worst_ipad;

    test_ctrl control (
        .test_en(test_en),
        .sclk   (sclk),
        .sdata  (sdata),
        .sel    (sel),
        .level  (level),
        .active (active)
    );

    ladder dut (.iin(iin), .sel(sel), .level(level), .active(active), .vout(vout), .ipad(ipad));

    // the same ladder held in normal operation, for the cases that must leave the filter alone
    ladder normal (.iin(iin), .sel(7'd0), .level(1'b0), .active(1'b0), .vout(vout_normal), .ipad(ipad_normal));

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // video current, changed half a step away from the model's steps so both ladders see it alike
    initial begin : signal
        real h;
        wait (dut.ready && normal.ready);
        if (dut.step_ns != normal.step_ns)
            $fatal(1, "logic_tb: the two ladders step at %g and %g ns", dut.step_ns, normal.step_ns);
        h = dut.step_ns;
        #(0.5 * h);
        for (int n = 0; n < $rtoi(RUN_LIMIT / h); n++) begin
            if (watching) begin
                samples++;
                if (!(magnitude(vout - vout_normal) <= worst_vout))
                    worst_vout = magnitude(vout - vout_normal);
                if (!(magnitude(ipad) <= worst_ipad))
                    worst_ipad = magnitude(ipad);
            end
            iin = SIGNAL_PEAK * $sin(2.0 * PI * SIGNAL_FREQ * $realtime * 1e-9);
            #(h);
        end
        $fatal(1, "logic_tb: still running after %0.0f us", RUN_LIMIT / 1000.0);
    end

    // serial pins: data changes half a period ahead of the rising edge, MSB first
    task automatic send_bit(input logic value);
        sdata = value;
        #(SCLK_PERIOD / 2) sclk = 1'b1;
        #(SCLK_PERIOD / 2) sclk = 1'b0;
    endtask

    task automatic send_frame(input logic [2:0] state, input logic [1:0] mode);
        logic [4:0] frame;
        frame = {state, mode};
        for (int index = 4; index >= 0; index--)
            send_bit(frame[index]);
    endtask

    task automatic enable();
        test_en = 1'b1;
        #(ENABLE_LEAD);
    endtask

    function automatic string outputs();
        return $sformatf("sel=%b level=%b active=%b", sel, level, active);
    endfunction

    // normal-filter cases, watched from their first edge to the end of the tail
    task automatic start_case();
        samples = 0;
        worst_vout = 0.0;
        worst_ipad = 0.0;
        watching = 1;
    endtask

    task automatic end_case(input string name);
        bit failed;
        #(CASE_TAIL);
        watching = 0;
        failed = samples == 0 || !(worst_vout <= VOUT_TOLERANCE) || !(worst_ipad <= IPAD_TOLERANCE)
                 || {sel, level, active} !== 9'd0;
        if (failed)
            failures++;
        $display("%s %s: vout within %.3g V of the normal filter, ipad up to %.3g A over %0d samples, %s",
                 failed ? "FAIL" : "ok", name, worst_vout, worst_ipad, samples, outputs());
    endtask

    // one read as the tester makes it
    task automatic read_state(input int state);
        real low;
        real high;
        real g;
        real expected;
        real error;
        bit  failed;
        send_frame(3'(state), FORCE_LOW);
        #(READ_WAIT);
        low = ipad;
        send_frame(3'(state), FORCE_HIGH);
        #(READ_WAIT);
        high = ipad;
        g = (high - low) / (FORCE_STEP * dut.vdd);
        expected = dut.g_read(state);
        error = 100.0 * (g / expected - 1.0);
        failed = !(magnitude(error) <= 100.0 * READ_TOLERANCE);
        if (failed)
            failures++;
        $display("%s read of S%0d: ipad %.4f and %.4f uA, g %.3f uS against %.3f uS, error %+.4f %%",
                 failed ? "FAIL" : "ok", state, 1e6 * low, 1e6 * high, 1e6 * g, 1e6 * expected, error);
    endtask

    // after a read the filter is not the normal one, so only the pad current is checked
    task automatic check_released(input string name);
        bit failed;
        #(dut.step_ns);
        failed = !(magnitude(ipad) <= IPAD_TOLERANCE) || {sel, level, active} !== 9'd0;
        if (failed)
            failures++;
        $display("%s %s: ipad %.3g A, %s", failed ? "FAIL" : "ok", name, ipad, outputs());
    endtask

    initial begin
        string overrides;

        // test_en leaves x for 0 at time zero, as the pin does at power-up
        test_en = 1'b0;
        wait (dut.ready && normal.ready);
        if ($value$plusargs("ladder_parameters=%s", overrides))
            overrides = {" with the overrides in ", overrides};
        $display("logic_tb: no corner, the ladder model runs its nominal parameters%s, step %g ns", overrides,
                 dut.step_ns);
        #(SCLK_PERIOD);

        start_case();
        send_frame(3'd4, FORCE_HIGH);
        send_frame(3'd1, FORCE_LOW);
        for (int count = 0; count < 6; count++)
            send_bit(count[0]);
        end_case("test_en low, sclk and sdata toggling");

        enable();
        start_case();
        send_frame(3'd0, FORCE_LOW);
        end_case("state 0 force low");
        start_case();
        send_frame(3'd0, FORCE_HIGH);
        end_case("state 0 force high");

        for (int state = 0; state < 8; state++) begin
            start_case();
            send_frame(3'(state), MODE_OFF);
            end_case($sformatf("state %0d mode 00", state));
            start_case();
            send_frame(3'(state), MODE_BOTH);
            end_case($sformatf("state %0d mode 11", state));
        end

        // each cut frame would load S5 or S6 force high if its bits were kept
        start_case();
        send_bit(1'b1);
        send_bit(1'b0);
        send_bit(1'b1);
        send_bit(1'b1);
        #(SCLK_PERIOD / 2) test_en = 1'b0;
        #(SCLK_PERIOD);
        enable();
        send_frame(3'd0, MODE_OFF);
        end_case("short frame, then test_en low");

        start_case();
        send_bit(1'b1);
        send_bit(1'b1);
        sdata = 1'b0;
        #(SCLK_PERIOD / 2) sclk = 1'b1;
        #(SCLK_PERIOD / 4) test_en = 1'b0;
        #(SCLK_PERIOD / 4) sclk = 1'b0;
        send_bit(1'b1);
        send_bit(1'b0);
        enable();
        send_frame(3'd0, MODE_BOTH);
        end_case("test_en falling mid-frame");

        for (int state = 1; state < 8; state++)
            read_state(state);

        send_frame(3'd7, MODE_BOTH);
        check_released("mode 11 after a read");
        send_frame(3'd3, FORCE_HIGH);
        #(SCLK_PERIOD);
        test_en = 1'b0;
        check_released("test_en falling with S3 forced high");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
