// =============================================================================
// guard_release_tb.sv   Filter model released at the peak of a tone
// =============================================================================

module guard_release_tb;

    parameter real T_STEP = 1e-6;

    localparam real PI        = 3.14159265358979;
    localparam real FREQUENCY = 1000.0;
    localparam real AMPLITUDE = 0.05;

    logic  clk       = 1'b0;
    logic  precharge = 1'b1;
    real   vin;
    real   vref  = 0.9;
    real   vdd   = 1.8;
    real   vtune = 0.45;
    real   hp, bp, lp, vcm;

    khn_model #(.T_STEP(T_STEP)) dut (
        .clk(clk), .precharge(precharge), .vin(vin), .vref(vref), .vdd(vdd),
        .vtune(vtune), .hp(hp), .bp(bp), .lp(lp), .vcm(vcm)
    );

    task automatic tick(input longint step);
        vin = vref + AMPLITUDE * $sin(2.0 * PI * FREQUENCY * step * T_STEP);
        #1 clk = 1'b1;
        #1 clk = 1'b0;
    endtask

    initial begin
        longint step, period, limit;
        real    previous, peak;

        // precharged with the tone on, released as hp turns down
        period   = longint'($floor(1.0 / (FREQUENCY * T_STEP) + 0.5));
        limit    = 20 * period;
        previous = 0.0;
        peak     = 0.0;
        for (step = 0; step < limit; step++) begin
            tick(step);
            if (step > 10 * period && hp - vcm < previous && previous > 0.0) begin
                peak = previous;
                break;
            end
            previous = hp - vcm;
        end
        if (peak == 0.0) begin
            $display("guard_release: hp never peaked");
            $fatal(1);
        end
        precharge = 1'b0;
        tick(step + 1);
        $display("guard_release: peak %.9e held %.9e %.9e %.9e", peak,
                 dut.gate_held[1][1], dut.gate_held[1][2], dut.gate_held[1][3]);

        // in hold, gate 1 follows hp to its trough and back
        for (longint more = 2; more <= period / 2; more++)
            tick(step + more);
        $display("guard_release: half %.9e gate %.9e", hp - vcm, dut.gate[1][1]);
        for (longint more = period / 2 + 1; more <= period; more++)
            tick(step + more);
        $display("guard_release: period %.9e gate %.9e", hp - vcm, dut.gate[1][1]);
        $finish;
    end

endmodule
