// Trim path of the first stage: site offsets, the steering DAC and the strobed comparator

`timescale 1ns / 1ps

module trim #(
    parameter int PIXELS = 200
) (
    input  logic [PIXELS-1:0] sel,
    input  logic              lpb,
    input  logic [4:0]        dac,
    input  logic              dh,
    input  logic              strobe,
    output logic              cmp
);

    // out_a - out_b of each site before trim, at code 16 with dh low, in mV
    real offset_mv [PIXELS];
    real step_mv;
    real comparator_offset_mv;
    real reference_tau_ns;
    real decision_ns;

    real  mode_time;
    logic mode_low;
    logic mode_known;
    real  scale;
    real  difference;
    int   site;

    // DAC step from the PTAT unit current: 19.5, 21.5 and 24.5 mV at 0, 27 and 70 C, straight between
    function automatic real dac_step_mv(input real temp_c);
        if (temp_c <= 27.0)
            return 19.5 + (temp_c - 0.0) * (21.5 - 19.5) / 27.0;
        return 21.5 + (temp_c - 27.0) * (24.5 - 21.5) / 43.0;
    endfunction

    // A set bit steers its cell into col_a and lowers out_a, the fixed 1.5 units in col_b centre the
    // transfer on code 16, and dh moves the half-step cell to col_b, which raises out_a - out_b.
    function automatic real difference_mv(input real offset, input real step, input logic [4:0] code,
                                          input logic half);
        return offset - step * ($itor(code) - 16.0) + (half ? 0.5 * step : 0.0);
    endfunction

    // After lpb moves, the loads switch at once while the DAC reference current moves by a factor of
    // four through its time constant, so the step starts four times too large going into low power and
    // a quarter of its size coming out.
    function automatic real reference_scale(input logic low_power, input real elapsed_ns, input real tau_ns);
        if (low_power)
            return 1.0 + 3.0 * $exp(-elapsed_ns / tau_ns);
        return 1.0 - 0.75 * $exp(-elapsed_ns / tau_ns);
    endfunction

    initial begin
        for (int index = 0; index < PIXELS; index++)
            offset_mv[index] = 0.0;
        step_mv              = dac_step_mv(27.0);
        comparator_offset_mv = 0.0;
        reference_tau_ns     = 1000.0;
        decision_ns          = 2.0;
        mode_time            = -1.0e9;
        mode_low             = 1'b0;
        mode_known           = 1'b0;
        cmp                  = 1'bx;
    end

    // reference transient, from a settled start
    always @(lpb)
        if (!$isunknown(lpb)) begin
            if (mode_known && lpb == mode_low)
                mode_time = $realtime;
            mode_low   = !lpb;
            mode_known = 1'b1;
        end

    // The SR latch holds the decision until the next strobe. With no single site on the column, or
    // an unknown code, the comparator's inputs are undefined and so is its decision. Each signal gets
    // its own $isunknown, because Icarus 13 at times found an unknown bit in their known concatenation.
    always @(posedge strobe) begin
        if ($isunknown(sel) || $isunknown(dac) || $isunknown(dh) || $isunknown(lpb) || !$onehot(sel)) begin
            cmp <= #(decision_ns) 1'bx;
        end else begin
            site       = $clog2(sel);
            scale      = reference_scale(mode_low, $realtime - mode_time, reference_tau_ns);
            difference = difference_mv(offset_mv[site], step_mv * scale, dac, dh);
            cmp <= #(decision_ns) difference + comparator_offset_mv > 0.0;
        end
    end

endmodule
