// =============================================================================
// khn_model.sv   Real-number model of the KHN state-variable filter
// =============================================================================
// The loop advances once a clock at the fixed step T_STEP. Its parameters
// are written by model/characterise.tcl into khn_params.svh.

module khn_model #(
    parameter real T_STEP = 1e-6
) (
    input  logic clk,
    input  logic precharge,
    input  real  vin,
    input  real  vref,
    input  real  vdd,
    input  real  vtune,
    output real  hp,
    output real  bp,
    output real  lp,
    output real  vcm
);

`include "khn_params.svh"

    localparam real PI = 3.14159265358979;

    // -------------------------------------------------------------------------
    // Tables, copied once from the generated functions
    // -------------------------------------------------------------------------

    real vq_table     [0:TUNE_N - 1];
    real log_r0_table [0:TUNE_N - 1];
    real c_ft_table   [0:TUNE_N - 1];
    real shape_table  [0:SHAPE_N * SWING_N - 1];

    initial begin
        for (int index = 0; index < TUNE_N; index++) begin
            vq_table[index]     = tune_vq(index);
            log_r0_table[index] = tune_log_r0(index);
            c_ft_table[index]   = tune_c_ft(index);
        end
        for (int index = 0; index < SHAPE_N * SWING_N; index++)
            shape_table[index] = swing_shape(index / SWING_N, index % SWING_N);
    end

    // -------------------------------------------------------------------------
    // QFG resistor table
    // -------------------------------------------------------------------------

    // Position on the tuning grid of a gate voltage above the resistor's end
    // at vcm, the inverse of vq(vtune). Off the grid it holds the end row.
    function automatic real tune_position(input real gate_over_end);
        real rising, low, high;
        rising = vq_table[TUNE_N - 1] - vq_table[0];
        for (int index = 0; index < TUNE_N - 1; index++) begin
            low  = vq_table[index];
            high = vq_table[index + 1];
            if ((gate_over_end - low) * (gate_over_end - high) <= 0.0 && high != low)
                return index + (gate_over_end - low) / (high - low);
        end
        if ((gate_over_end - vq_table[0]) * rising < 0.0)
            return 0.0;
        return TUNE_N - 1;
    endfunction

    function automatic real tune_vq_at(input real vtune_now);
        real position;
        int  index;
        position = vtune_now / TUNE_STEP;
        if (position < 0.0) position = 0.0;
        if (position > TUNE_N - 1) position = TUNE_N - 1;
        index = $rtoi(position);
        if (index > TUNE_N - 2) index = TUNE_N - 2;
        return vq_table[index] + (position - index) * (vq_table[index + 1] - vq_table[index]);
    endfunction

    // ln R0 on the tuning grid, extended by a straight line past its ends
    function automatic real log_r0_at(input int index);
        if (index < 0)
            return 2.0 * log_r0_table[0] - log_r0_table[1];
        if (index > TUNE_N - 1)
            return 2.0 * log_r0_table[TUNE_N - 1] - log_r0_table[TUNE_N - 2];
        return log_r0_table[index];
    endfunction

    // R = R0(gate) shape(gate, v). ln R0 is a Catmull-Rom cubic on the grid,
    // because a straight line between its points is off by 1.5 % near
    // 1 kHz. The shape is bilinear on the coarser swing grid and is held at
    // its edge beyond the swept peak.
    function automatic real resistance(input real gate_over_end, input real across);
        real position, log_r0, row_position, column_position, s00, s01, s10, s11, fr, fc;
        real p0, p1, p2, p3, t;
        int  index, row, column;
        position = tune_position(gate_over_end);
        index = $rtoi(position);
        if (index > TUNE_N - 2) index = TUNE_N - 2;
        t  = position - index;
        p0 = log_r0_at(index - 1);
        p1 = log_r0_at(index);
        p2 = log_r0_at(index + 1);
        p3 = log_r0_at(index + 2);
        log_r0 = 0.5 * (2.0 * p1 + (p2 - p0) * t + (2.0 * p0 - 5.0 * p1 + 4.0 * p2 - p3) * t * t
                        + (3.0 * p1 - p0 - 3.0 * p2 + p3) * t * t * t);

        row_position = position / SHAPE_EVERY;
        if (row_position > SHAPE_N - 1) row_position = SHAPE_N - 1;
        row = $rtoi(row_position);
        if (row > SHAPE_N - 2) row = SHAPE_N - 2;
        column_position = (across + SWING_PEAK) / SWING_STEP;
        if (column_position < 0.0) column_position = 0.0;
        if (column_position > SWING_N - 1) column_position = SWING_N - 1;
        column = $rtoi(column_position);
        if (column > SWING_N - 2) column = SWING_N - 2;
        fr  = row_position - row;
        fc  = column_position - column;
        s00 = shape_table[row * SWING_N + column];
        s01 = shape_table[row * SWING_N + column + 1];
        s10 = shape_table[(row + 1) * SWING_N + column];
        s11 = shape_table[(row + 1) * SWING_N + column + 1];
        return $exp(log_r0) * ((1.0 - fr) * ((1.0 - fc) * s00 + fc * s01)
                               + fr * ((1.0 - fc) * s10 + fc * s11));
    endfunction

    function automatic real feedthrough(input real gate_over_end);
        real position;
        int  index;
        position = tune_position(gate_over_end);
        index = $rtoi(position);
        if (index > TUNE_N - 2) index = TUNE_N - 2;
        return c_ft_table[index] + (position - index) * (c_ft_table[index + 1] - c_ft_table[index]);
    endfunction

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    real  q1 = 0.0, q2 = 0.0;          // charge on C_int and the feedthrough
    real  y1 = 0.0, y2 = 0.0, ys = 0.0; // amplifier states above vcm
    real  vx1, vx2;                    // integrator inputs
    real  weight     [1:3];            // guard taps of gates 1 to 3
    real  gate       [1:2][1:3];       // gate k of resistor j
    real  gate_held  [1:2][1:3];
    real  input_held [1:2];            // resistor j's input above vcm at release
    real  vcm_held, vdd_held;
    logic started = 1'b0;
    logic held    = 1'b0;

    initial begin
        weight[1] = W_1;
        weight[2] = W_2;
        weight[3] = W_3;
    end

    // -------------------------------------------------------------------------
    // Loop
    // -------------------------------------------------------------------------

    always @(posedge clk) begin
        real supply, level, rate, r1, r2, c1, c2, k1, k2, g_sum, a_in, a_fb, a_lp, sp;
        real drive [1:2];
        real over1, over2;

        // common mode and the gates' tuning level (cq), each with its own
        // supply gain
        supply = vdd - VDD0;
        vcm    = vref + VOS_CM + G_CM * supply;
        level  = vcm + tune_vq_at(vtune) + G_Q * supply;
        if (!started) begin
            hp  = vcm;
            bp  = vcm;
            lp  = vcm;
            vx1 = vcm;
            vx2 = vcm;
            started = 1'b1;
        end

        // each resistor's input above vcm
        drive[1] = hp - vcm;
        drive[2] = bp - vcm;

        // Each gate follows its guard node while precharged, and at release
        // holds the guard's value. In hold it follows its share of the input
        // through C_a, as the guard does.
        if (precharge || !held) begin
            for (int j = 1; j <= 2; j++) begin
                for (int k = 1; k <= 3; k++) begin
                    gate[j][k]      = level + weight[k] * drive[j];
                    gate_held[j][k] = gate[j][k];
                end
                input_held[j] = drive[j];
            end
            vcm_held = vcm;
            vdd_held = vdd;
            held     = !precharge;
        end else begin
            for (int j = 1; j <= 2; j++)
                for (int k = 1; k <= 3; k++)
                    gate[j][k] = gate_held[j][k] + (vcm - vcm_held) + weight[k] * (drive[j] - input_held[j])
                                 + G_GATE * (vdd - vdd_held);
        end

        // Each resistor is three units in series. The swing table was taken
        // with the gates following the input through C_a, so each unit is
        // read at its gate less that share of the input.
        r1    = 0.0;
        r2    = 0.0;
        over1 = 0.0;
        over2 = 0.0;
        for (int k = 1; k <= 3; k++) begin
            r1    = r1 + resistance(gate[1][k] - weight[k] * drive[1] - vx1, hp - vx1) / 3.0;
            r2    = r2 + resistance(gate[2][k] - weight[k] * drive[2] - vx2, bp - vx2) / 3.0;
            over1 = over1 + (gate[1][k] - weight[k] * drive[1] - vx1) / 3.0;
            over2 = over2 + (gate[2][k] - weight[k] * drive[2] - vx2) / 3.0;
        end
        c1 = feedthrough(over1);
        c2 = feedthrough(over2);

        // resistors into the integrators' charge
        q1 = q1 + T_STEP * (hp - vx1) / r1;
        q2 = q2 + T_STEP * (bp - vx2) / r2;

        // each amplifier is one pole, A0 GBW, stepped backward, with its own
        // supply gain at its output
        rate = T_STEP * 2.0 * PI * GBW / A0;

        k1  = (q1 + C_INT * (vcm + A_DD * supply) + c1 * hp) / (C_INT + c1);
        y1  = (y1 + rate * A0 * (vcm + VOS_OTA - k1)) / (1.0 + rate + rate * A0 * C_INT / (C_INT + c1));
        bp  = vcm + y1 + A_DD * supply;
        vx1 = k1 + C_INT * y1 / (C_INT + c1);

        k2  = (q2 + C_INT * (vcm + A_DD * supply) + c2 * bp) / (C_INT + c2);
        y2  = (y2 + rate * A0 * (vcm + VOS_OTA - k2)) / (1.0 + rate + rate * A0 * C_INT / (C_INT + c2));
        lp  = vcm + y2 + A_DD * supply;
        vx2 = k2 + C_INT * y2 / (C_INT + c2);

        // summing amplifier: vin, hp and lp into its inverting input, a
        // third of bp into the other
        g_sum = 1.0 / R_IN + 1.0 / R_FB + 1.0 / R_LP;
        a_in  = (1.0 / R_IN) / g_sum;
        a_fb  = (1.0 / R_FB) / g_sum;
        a_lp  = (1.0 / R_LP) / g_sum;
        sp    = (bp / R_BP + vcm / R_CM) / (1.0 / R_BP + 1.0 / R_CM);
        ys    = (ys + rate * A0 * (sp + VOS_OTA - a_in * vin - a_lp * lp - a_fb * (vcm + A_DD * supply)))
                / (1.0 + rate + rate * A0 * a_fb);
        hp    = vcm + ys + A_DD * supply;
    end

endmodule
