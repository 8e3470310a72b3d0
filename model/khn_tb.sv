// =============================================================================
// khn_tb.sv   Tone and supply-ripple testbench of the filter model
// =============================================================================
// The gates are precharged for 200 us and released with vin at vref. The
// tone and the ripple start at 250 us. Samples of hp, bp and lp are written
// from settle on, for window seconds, one a step.

module khn_tb;

    parameter real T_STEP = 1e-6;

    logic  clk       = 1'b0;
    logic  precharge = 1'b1;
    real   vin, vdd, vtune;
    real   vref = 0.9;
    real   hp, bp, lp, vcm;

    real   amplitude, frequency, settle, window, vdd_dc, ripple, ripple_frequency, vtune_dc;
    string out;

    khn_model #(.T_STEP(T_STEP)) dut (
        .clk(clk), .precharge(precharge), .vin(vin), .vref(vref), .vdd(vdd),
        .vtune(vtune), .hp(hp), .bp(bp), .lp(lp), .vcm(vcm)
    );

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("khn_tb: missing +%s", name);
            $fatal(1);
        end
        return value;
    endfunction

    initial begin
        int    file;
        longint steps, first, count;
        real   time_now, wave;

        vtune_dc  = required("vtune");
        vdd_dc    = required("vdd");
        amplitude = required("amplitude");
        frequency = required("frequency");
        settle    = required("settle");
        window    = required("window");
        if (!$value$plusargs("ripple=%f", ripple)) ripple = 0.0;
        if (!$value$plusargs("ripple_frequency=%f", ripple_frequency)) ripple_frequency = 1.0;
        if (!$value$plusargs("out=%s", out)) begin
            $display("khn_tb: missing +out");
            $fatal(1);
        end
        if (settle < 250e-6 || window <= 0.0) begin
            $display("khn_tb: settle must be 250 us or more and the window positive");
            $fatal(1);
        end
        file = $fopen(out, "w");
        if (file == 0) begin
            $display("khn_tb: cannot write %s", out);
            $fatal(1);
        end

        first = longint'($ceil(settle / T_STEP));
        count = longint'($floor(window / T_STEP + 0.5));
        steps = first + count;
        vtune = vtune_dc;
        for (longint step = 0; step < steps; step++) begin
            time_now  = step * T_STEP;
            precharge = time_now < 200e-6;
            wave      = time_now < 250e-6 ? 0.0 : $sin(2.0 * 3.14159265358979 * frequency * (time_now - 250e-6));
            vin       = vref + amplitude * wave;
            vdd       = vdd_dc + (time_now < 250e-6 ? 0.0
                        : ripple * $sin(2.0 * 3.14159265358979 * ripple_frequency * (time_now - 250e-6)));
            #1 clk = 1'b1;
            #1 clk = 1'b0;
            if (step >= first)
                $fwrite(file, "%.9e %.9e %.9e %.9e\n", time_now, hp, bp, lp);
        end
        $fclose(file);
        $display("khn_tb: done");
        $finish;
    end

endmodule
