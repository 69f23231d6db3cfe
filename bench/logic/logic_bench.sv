// Self-checking testbench of ctrl around the trim model, with a frame-by-frame prediction of its sequence

`timescale 1ns / 1ps

`define CHECK(condition, message) \
    begin checks++; if (!(condition)) fail(message); end

// Short runs wait 3679 cycles. After the second reset of a short run a frame then starts exactly one
// cycle before the wait runs out, so a wait one cycle short calibrates a frame early.
module logic_bench #(
    parameter bit PRODUCT      = 1'b1,
    parameter int SHORT_PIXELS = 12,
    parameter int SHORT_SETTLE = 3679
);

    // product timing at 40 MHz
    localparam real PERIOD_NS  = 25.0;
    localparam real FAST_NS    = 10.0e3;
    localparam real WAIT_NS    = 16.0e6;
    localparam int  PIXELS     = PRODUCT ? 200 : SHORT_PIXELS;
    localparam int  FAST       = 400;
    localparam int  SETTLE     = PRODUCT ? 640000 : SHORT_SETTLE;
    localparam int  SLOT_FULL  = 20;
    localparam int  SLOT_LOW   = 80;
    localparam int  MIDSCALE   = 16;
    localparam int  PRINTED    = 100;

    logic              clk = 1'b0;
    logic              rst_n = 1'bx;
    logic              lp = 1'b0;
    logic              cal = 1'b0;
    logic              cmp;
    logic [PIXELS-1:0] sel, pre;
    logic              lpb, phi1, phi1b, phi2, phi2b;
    logic              t0, t0b, t1, t1b, r0, r0b, r1, r1b, strobe;
    logic [4:0]        dac;
    logic              dh, ready;

    // The product run leaves every parameter of ctrl at its default, so the defaults are what it checks.
    generate
        if (PRODUCT) begin : product
            ctrl dut (
                .clk, .rst_n, .lp, .cal, .cmp, .sel, .pre, .lpb, .phi1, .phi1b, .phi2, .phi2b,
                .t0, .t0b, .t1, .t1b, .r0, .r0b, .r1, .r1b, .strobe, .dac, .dh, .ready
            );
        end else begin : short
            ctrl #(.PIXELS(PIXELS), .SETTLE_CYCLES(SETTLE)) dut (
                .clk, .rst_n, .lp, .cal, .cmp, .sel, .pre, .lpb, .phi1, .phi1b, .phi2, .phi2b,
                .t0, .t0b, .t1, .t1b, .r0, .r0b, .r1, .r1b, .strobe, .dac, .dh, .ready
            );
        end
    endgenerate

    trim #(.PIXELS(PIXELS)) model (.sel, .lpb, .dac, .dh, .strobe, .cmp);

    always #(PERIOD_NS / 2.0) clk = !clk;

    // failures
    string  run_name = "product";
    int     failures = 0;
    longint checks = 0;

    task automatic fail(input string message);
        failures++;
        if (failures <= PRINTED)
            $display("logic_bench %s: FAIL at %0.1f ns: %s", run_name, $realtime, message);
        else if (failures == PRINTED + 1)
            $display("logic_bench %s: further failures not printed", run_name);
    endtask

    function automatic logic [PIXELS-1:0] one_hot(input int index);
        return {{(PIXELS - 1){1'b0}}, 1'b1} << index;
    endfunction

    // predicted state of the sequencer
    typedef enum {WAITING, CALIBRATING, RUNNING} phase_t;

    phase_t phase;

    function automatic string phase_name(input phase_t value, input bit in_dummy, input int frame);
        case (value)
            WAITING:     return "wait";
            CALIBRATING:
                if (in_dummy)
                    return "dummy calibration frame";
                else
                    return $sformatf("calibration frame %0d", frame);
            default:     return "running";
        endcase
    endfunction

    int     cal_frame;
    bit     dummy;
    bit     cal_pending;
    int     run_slots;
    int     run_frames;
    int     calibrations = 0;
    int     dummies = 0;
    int     code_expected [PIXELS];

    // monitor state
    bit                monitoring = 1'b0;
    real               first_rise;
    real               last_rise;
    bit                fast_over;
    real               fast_end;
    logic [PIXELS-1:0] sel_last;
    logic [PIXELS-1:0] pre_expected;
    bit                slot_open;
    bit                slot_partial;
    int                site;
    int                slot_cycles;
    int                slot_length;
    logic              slot_lpb, slot_dh, slot_ready, slot_tracks1;
    logic [4:0]        slot_dac;
    logic              slot_decision;
    bit                slot_decided;
    logic              previous_tracks1;
    bit                previous_known;
    bit                frame_open;
    bit                frame_first;
    logic              frame_lpb;
    event              sampled;

    // new monitor from the first rising edge after reset
    always @(posedge clk) begin
        last_rise = $realtime;
        if (rst_n === 1'b1 && !monitoring) begin
            monitoring     = 1'b1;
            first_rise     = $realtime;
            fast_over      = 1'b0;
            sel_last       = 'x;
            slot_open      = 1'b0;
            previous_known = 1'b0;
            frame_open     = 1'b0;
            frame_first    = 1'b1;
            phase          = WAITING;
            cal_frame      = 0;
            dummy          = 1'b0;
            cal_pending    = 1'b0;
            run_slots      = 0;
            run_frames     = 0;
            for (int index = 0; index < PIXELS; index++)
                code_expected[index] = MIDSCALE;
        end
    end

    always @(negedge rst_n)
        monitoring = 1'b0;

    // calibration start: the codes clear, and a dummy frame comes first after a mode change
    task automatic start_calibration(input bit mode_changed);
        phase       = CALIBRATING;
        dummy       = mode_changed;
        cal_frame   = 0;
        cal_pending = 1'b0;
        dummies    += mode_changed;
        for (int index = 0; index < PIXELS; index++)
            code_expected[index] = 0;
    endtask

    // frame boundary: lpb follows lp, then the next frame's kind
    task automatic start_frame();
        bit mode_changed;

        mode_changed = frame_open && lpb !== frame_lpb;
        if (!frame_first)
            `CHECK(lpb === !lp, $sformatf("lpb is %b at a frame start with lp %b", lpb, lp))

        case (phase)
            WAITING: begin
                // ctrl's counter runs out SETTLE + 0.5 cycles after the phases part
                if (fast_over && (last_rise - fast_end) / PERIOD_NS >= SETTLE)
                    start_calibration(mode_changed);
            end
            CALIBRATING: begin
                if (mode_changed || cal_pending)
                    start_calibration(mode_changed);
                else if (dummy) begin
                    dummy       = 1'b0;
                    cal_pending = 1'b0;
                end else if (cal_frame == 4) begin
                    phase      = RUNNING;
                    run_slots  = 0;
                    run_frames = 0;
                    calibrations++;
                end else
                    cal_frame++;
            end
            RUNNING: begin
                if (mode_changed || cal_pending)
                    start_calibration(mode_changed);
            end
        endcase

        if (phase == RUNNING)
            run_frames++;
        frame_lpb   = lpb;
        frame_open  = 1'b1;
        frame_first = 1'b0;
    endtask

    // final code of a site against its offset: the residual within half a step plus the comparator
    // offset, or a saturated code where the offset lies beyond the DAC's reach
    task automatic check_residual(input int index, input logic [4:0] code);
        real step, offset, shift, residual;

        step     = model.step_mv;
        offset   = model.offset_mv[index];
        shift    = offset + model.comparator_offset_mv;
        residual = offset - step * ($itor(code) - 16.0);
        if (shift > 15.5 * step)
            `CHECK(code == 5'd31, $sformatf("site %0d with %0.2f mV ended on code %0d, not 31",
                                            index, offset, code))
        else if (shift <= -16.5 * step)
            `CHECK(code == 5'd0, $sformatf("site %0d with %0.2f mV ended on code %0d, not 0",
                                           index, offset, code))
        else
            `CHECK($abs(residual) <= 0.5 * step + $abs(model.comparator_offset_mv) + 1.0e-9,
                   $sformatf("site %0d with %0.2f mV ended on code %0d, residual %0.2f mV", index,
                             offset, code, residual))
    endtask

    // slot end: its length, and the decision stored in a calibration frame
    task automatic close_slot();
        `CHECK(slot_cycles == slot_length, $sformatf("slot of site %0d lasted %0d cycles, not %0d",
                                                     site, slot_cycles, slot_length))
        if (phase == CALIBRATING && !dummy) begin
            `CHECK(slot_decided && !$isunknown(slot_decision),
                   $sformatf("no comparator decision for site %0d in calibration frame %0d", site,
                             cal_frame))
            if (slot_decided && slot_decision === 1'b1)
                code_expected[site] = code_expected[site] | (16 >> cal_frame);
        end
        previous_tracks1 = slot_tracks1;
        previous_known   = !$isunknown(slot_tracks1);
    endtask

    task automatic start_slot();
        int next;
        int found;
        int expected_dac;
        bit expected_dh;
        bit expected_ready;

        if (slot_open)
            close_slot();
        next  = slot_open ? (site + 1) % PIXELS : 0;
        found = (!$isunknown(sel) && $onehot(sel)) ? $clog2(sel) : -1;
        `CHECK(found == next, $sformatf("sel is %0d'h%h after site %0d", PIXELS, sel, site))
        site         = found >= 0 ? found : next;
        pre_expected = one_hot((site + 1) % PIXELS);
        slot_partial = !slot_open;
        slot_open    = 1'b1;
        slot_cycles  = 0;
        slot_lpb     = lpb;
        slot_dh      = dh;
        slot_dac     = dac;
        slot_ready   = ready;
        slot_tracks1 = t1;
        slot_decided = 1'b0;
        `CHECK(!$isunknown(lpb), "lpb is unknown")
        // Reset holds the first cycle of site 0's slot, so the first slot after it is one cycle short.
        slot_length  = (lpb === 1'b0 ? SLOT_LOW : SLOT_FULL) - (slot_partial ? 1 : 0);
        if (previous_known)
            `CHECK(t1 !== previous_tracks1, $sformatf("capacitor %0d tracks in two slots running", t1))

        if (site == 0)
            start_frame();

        case (phase)
            WAITING: begin
                expected_dac   = code_expected[site];
                expected_dh    = 1'b0;
                expected_ready = 1'b0;
            end
            CALIBRATING: begin
                expected_dac   = dummy ? 16 : code_expected[site] | (16 >> cal_frame);
                expected_dh    = 1'b1;
                expected_ready = 1'b0;
            end
            default: begin
                expected_dac   = code_expected[site];
                expected_dh    = 1'b0;
                expected_ready = run_slots > 0;
                if (run_frames == 1)
                    check_residual(site, dac);
                run_slots++;
            end
        endcase
        `CHECK(dac === 5'(expected_dac) && dh === expected_dh,
               $sformatf("site %0d has dac %0d dh %b, expected %0d and %b (%s)", site, dac, dh,
                         expected_dac, expected_dh, phase_name(phase, dummy, cal_frame)))
        `CHECK(ready === expected_ready, $sformatf("ready is %b in the slot of site %0d, expected %b (%s)",
                                                   ready, site, expected_ready,
                                                   phase_name(phase, dummy, cal_frame)))
    endtask

    // once a cycle, 1 ns after the falling edge, when every output of both edges is settled
    always @(negedge clk) begin
        #1;
        if (monitoring && rst_n === 1'b1) begin
            `CHECK(t0b === !t0 && t1b === !t1 && r0b === !r0 && r1b === !r1,
                   "a sampler complement is not the inverse of its switch")
            `CHECK(phi1b === !phi1 && phi2b === !phi2, "an SC complement is not the inverse of its phase")
            `CHECK(r0 === !r1, $sformatf("read switches r0 %b r1 %b are not one of two", r0, r1))
            if (fast_over)
                `CHECK(!(phi1 === 1'b1 && phi2 === 1'b1), "phi1 and phi2 overlap after the fast settle")
            else
                `CHECK(phi1 === 1'b1 && phi2 === 1'b1, "phi1 and phi2 are not both high in the fast settle")

            if (sel !== sel_last)
                start_slot();
            slot_cycles++;
            sel_last = sel;

            `CHECK(pre === pre_expected,
                   $sformatf("pre is %0d'h%h while site %0d is selected", PIXELS, pre, site))
            `CHECK(lpb === slot_lpb && dh === slot_dh && dac === slot_dac && ready === slot_ready,
                   $sformatf("lpb, dh, dac or ready changed within the slot of site %0d", site))
            // the capacitor held from the last slot is read until three cycles before the end, and
            // the one that tracks in this slot from then on
            `CHECK(r1 === (slot_cycles < slot_length - 2 ? !slot_tracks1 : slot_tracks1),
                   $sformatf("cycle %0d of %0d in the slot of site %0d: r1 %b while capacitor %0d tracks",
                             slot_cycles, slot_length, site, r1, slot_tracks1))
            if (slot_cycles < slot_length) begin
                `CHECK(strobe === 1'b0 && (t0 ^ t1) === 1'b1 && t1 === slot_tracks1,
                       $sformatf("cycle %0d of site %0d: strobe %b t0 %b t1 %b", slot_cycles, site,
                                 strobe, t0, t1))
            end else if (slot_cycles == slot_length) begin
                `CHECK(strobe === 1'b1 && t0 === 1'b0 && t1 === 1'b0,
                       $sformatf("last cycle of site %0d: strobe %b t0 %b t1 %b", site, strobe, t0, t1))
                slot_decision = cmp;
                slot_decided  = 1'b1;
            end
        end
        -> sampled;
    end

    // fast settle: both phases high from reset until the first falling phase edge
    always @(negedge phi1 or negedge phi2)
        if (monitoring && rst_n === 1'b1 && !fast_over) begin
            fast_over = 1'b1;
            fast_end  = $realtime;
            $display("logic_bench %s: fast settle of %0.1f ns after the first clock edge", run_name,
                     fast_end - first_rise);
            `CHECK(fast_end - first_rise >= FAST_NS && fast_end - first_rise <= FAST_NS + PERIOD_NS,
                   $sformatf("the fast settle lasted %0.1f ns, not 10 us", fast_end - first_rise))
        end

    // the wait as ctrl ran it, from the end of the fast settle to the first calibration frame
    bit waited;

    always @(negedge rst_n)
        waited = 1'b0;

    always @(posedge dh)
        if (monitoring && rst_n === 1'b1 && !waited) begin
            waited = 1'b1;
            `CHECK(fast_over, "calibration started in the fast settle")
            if (fast_over) begin
                $display("logic_bench %s: calibration started %0.1f cycles (%0.4f ms) after the fast settle",
                         run_name, ($realtime - fast_end) / PERIOD_NS, ($realtime - fast_end) * 1.0e-6);
                `CHECK($realtime - fast_end >= (PRODUCT ? WAIT_NS : SETTLE * PERIOD_NS),
                       $sformatf("the wait lasted %0.4f ms", ($realtime - fast_end) * 1.0e-6))
            end
        end

    // SC phases: 25 ns high each in a 100 ns period, with 25 ns gaps
    real rise1, fall1, rise2, fall2;
    bit  rise1_valid, fall1_valid, rise2_valid, fall2_valid;

    always @(negedge rst_n) begin
        rise1_valid = 1'b0;
        fall1_valid = 1'b0;
        rise2_valid = 1'b0;
        fall2_valid = 1'b0;
    end

    function bit equal(input real a, input real b);
        return $abs(a - b) < 1.0e-3;
    endfunction

    always @(posedge phi1)
        if (monitoring && fast_over && rst_n === 1'b1) begin
            if (rise1_valid)
                `CHECK(equal($realtime - rise1, 4.0 * PERIOD_NS),
                       $sformatf("phi1 period of %0.3f ns", $realtime - rise1))
            if (fall2_valid)
                `CHECK(equal($realtime - fall2, PERIOD_NS),
                       $sformatf("phi1 rises %0.3f ns after phi2 falls", $realtime - fall2))
            rise1       = $realtime;
            rise1_valid = 1'b1;
        end

    always @(negedge phi1)
        if (monitoring && fast_over && rst_n === 1'b1) begin
            if (rise1_valid)
                `CHECK(equal($realtime - rise1, PERIOD_NS),
                       $sformatf("phi1 high for %0.3f ns", $realtime - rise1))
            fall1       = $realtime;
            fall1_valid = 1'b1;
        end

    always @(posedge phi2)
        if (monitoring && fast_over && rst_n === 1'b1) begin
            if (rise2_valid)
                `CHECK(equal($realtime - rise2, 4.0 * PERIOD_NS),
                       $sformatf("phi2 period of %0.3f ns", $realtime - rise2))
            if (fall1_valid)
                `CHECK(equal($realtime - fall1, PERIOD_NS),
                       $sformatf("phi2 rises %0.3f ns after phi1 falls", $realtime - fall1))
            rise2       = $realtime;
            rise2_valid = 1'b1;
        end

    always @(negedge phi2)
        if (monitoring && fast_over && rst_n === 1'b1) begin
            if (rise2_valid)
                `CHECK(equal($realtime - rise2, PERIOD_NS),
                       $sformatf("phi2 high for %0.3f ns", $realtime - rise2))
            fall2       = $realtime;
            fall2_valid = 1'b1;
        end

    // no other output moves at the instant of an SC edge
    real sc_edge = -1.0;
    real other_edge = -2.0;

    always @(phi1 or phi1b or phi2 or phi2b)
        if (rst_n === 1'b1) begin
            sc_edge = $realtime;
            `CHECK(sc_edge != other_edge, "an SC edge falls on a select, sample, strobe or code edge")
        end

    always @(sel or pre or t0 or t0b or t1 or t1b or r0 or r0b or r1 or r1b or strobe or lpb or dac or dh
             or ready)
        if (rst_n === 1'b1) begin
            other_edge = $realtime;
            `CHECK(sc_edge != other_edge, "a select, sample, strobe or code edge falls on an SC edge")
        end

    // stimulus helpers
    task automatic mid_slot();
        do
            @(sampled);
        while (!(monitoring && slot_cycles == slot_length / 2));
    endtask

    task automatic reset_ctrl(input logic mode);
        rst_n = 1'b0;
        lp    = mode;
        cal   = 1'b0;
        repeat (4) @(posedge clk);
        #3 rst_n = 1'b1;
    endtask

    task automatic pulse_cal();
        mid_slot();
        cal         = 1'b1;
        cal_pending = 1'b1;
        repeat (6) @(posedge clk);
        cal = 1'b0;
    endtask

    task automatic set_lp(input logic mode);
        mid_slot();
        lp = mode;
    endtask

    // waits with a bound, a failure when it runs out; running frames count after the next calibration
    task automatic wait_running(input int frames, input longint limit, input string what);
        longint waited = 0;
        int     started = calibrations;
        while (!(monitoring && phase == RUNNING && calibrations > started && run_frames >= frames)
               && waited < limit) begin
            @(sampled);
            waited++;
        end
        `CHECK(waited < limit, $sformatf("no %0d running frames after %0d cycles (%s)", frames, limit, what))
    endtask

    task automatic wait_calibrating(input int frame, input bit in_dummy, input longint limit,
                                    input string what);
        longint waited = 0;
        while (!(monitoring && phase == CALIBRATING && cal_frame == frame && dummy == in_dummy)
               && waited < limit) begin
            @(sampled);
            waited++;
        end
        `CHECK(waited < limit, $sformatf("calibration frame %0d%s not reached after %0d cycles (%s)",
                                         frame, in_dummy ? " (dummy)" : "", limit, what))
    endtask

    // offsets, in mV
    int unsigned seed = 32'd12345;

    function automatic real uniform(input real low, input real high);
        seed = seed * 32'd1103515245 + 32'd12345;
        return low + (high - low) * $itor(seed >> 8) / 16777216.0;
    endfunction

    // Offsets across the DAC's reach and beyond it. A step boundary sits at (k + 0.5) steps less the
    // comparator offset, so cases 0.2 mV either side of one test the decision itself.
    function automatic real spread(input int index);
        real step, shift;

        step  = model.step_mv;
        shift = model.comparator_offset_mv;
        case (index % 12)
            0:  return 300.0;
            1:  return -300.0;
            2:  return 15.5 * step - shift - 0.2;
            3:  return -16.5 * step - shift + 0.2;
            4:  return 420.0;
            5:  return -420.0;
            6:  return (index % 31 - 15 + 0.5) * step - shift + 0.2;
            7:  return (index % 29 - 14 + 0.5) * step - shift - 0.2;
            8:  return 0.0;
            9:  return (index % 7 - 3 + 0.5) * step;
            default: return uniform(-330.0, 330.0);
        endcase
    endfunction

    task automatic place_offsets(input int rotation);
        for (int index = 0; index < PIXELS; index++)
            model.offset_mv[index] = spread(index + rotation);
    endtask

    // Site 0 just past a half step, where the DAC reference's transient after a mode change would
    // flip its first decision: a reference four times too large going into low power, a quarter
    // coming out. The dummy frame lets it settle.
    task automatic place_trap(input logic into_low_power);
        model.offset_mv[0] = (into_low_power ? -0.6 : -0.4) * model.step_mv - model.comparator_offset_mv;
    endtask

    // product: 200 sites over the whole reach, a cal edge and a trip to low power during the wait
    task automatic product_run();
        for (int index = 0; index < 140; index++)
            model.offset_mv[index] = (-17.5 + 0.25 * index) * model.step_mv;
        for (int index = 140; index < 172; index++)
            model.offset_mv[index] = (index - 156 + 0.5) * model.step_mv - model.comparator_offset_mv
                                     + (index % 2 ? 0.2 : -0.2);
        for (int index = 172; index < PIXELS; index++)
            model.offset_mv[index] = spread(index - 172);

        reset_ctrl(1'b0);
        repeat (FAST + SETTLE / 4) @(posedge clk);
        pulse_cal();
        repeat (SETTLE / 4) @(posedge clk);
        set_lp(1'b1);
        repeat (SETTLE / 4) @(posedge clk);
        set_lp(1'b0);
        wait_running(2, SETTLE, "first calibration");

        // into low power with 200 sites: dummy frame and five frames at 2 us a slot
        place_offsets(5);
        place_trap(1'b1);
        set_lp(1'b1);
        wait_running(2, 10 * SLOT_LOW * PIXELS, "calibration after lp rose");
    endtask

    // Short runs: twelve sites and a short wait, starting in either mode, through every way into a
    // calibration and out of it.
    task automatic short_run(input logic start_lp);
        longint frames10 = 10 * SLOT_LOW * PIXELS;

        reset_ctrl(start_lp);
        place_offsets(0);
        repeat (FAST + SETTLE / 3) @(posedge clk);
        pulse_cal();
        repeat (SETTLE / 6) @(posedge clk);
        set_lp(!start_lp);
        repeat (SETTLE / 6) @(posedge clk);
        pulse_cal();
        wait_running(2, SETTLE + frames10, "first calibration");

        // a cal edge while running
        place_offsets(1);
        pulse_cal();
        wait_running(2, frames10, "calibration after a cal edge");

        // both mode changes while running
        place_offsets(2);
        place_trap(start_lp);
        set_lp(start_lp);
        wait_running(2, frames10, "calibration after the first mode change");
        place_offsets(3);
        place_trap(!start_lp);
        set_lp(!start_lp);
        wait_running(2, frames10, "calibration after the second mode change");

        // cal edges in calibration frame 2, in the last frame and in a dummy frame
        place_offsets(4);
        pulse_cal();
        wait_calibrating(2, 1'b0, frames10, "cal edge in frame 2");
        pulse_cal();
        wait_calibrating(4, 1'b0, frames10, "cal edge in frame 4");
        pulse_cal();
        wait_running(2, frames10, "calibration after cal edges in calibration");
        place_offsets(5);
        set_lp(start_lp);
        wait_calibrating(0, 1'b1, frames10, "cal edge in the dummy frame");
        pulse_cal();
        wait_running(2, frames10, "calibration after a cal edge in the dummy frame");

        // a mode change in calibration frame 3
        place_offsets(6);
        pulse_cal();
        wait_calibrating(3, 1'b0, frames10, "lp change in frame 3");
        set_lp(!start_lp);
        wait_running(2, frames10, "calibration after a mode change in calibration");

        // Reset while running, then a mode change in the frame where the wait runs out, so that
        // calibration starts with a dummy frame.
        reset_ctrl(!start_lp);
        place_offsets(7);
        repeat (FAST + SETTLE + 10) @(posedge clk);
        set_lp(start_lp);
        wait_running(2, SETTLE + frames10, "calibration after a second reset");
    endtask

    initial begin
        real    temperature;
        real    comparator;
        int     start_lp;

        // after the model's own start-up values
        #1;
        if (!PRODUCT) begin
            if (!$value$plusargs("run=%s", run_name) || !$value$plusargs("temperature=%f", temperature)
                || !$value$plusargs("comparator=%f", comparator)
                || !$value$plusargs("start_lp=%d", start_lp)) begin
                $display("logic_bench: a short run needs +run, +temperature, +comparator and +start_lp");
                $finish;
            end
            model.step_mv              = model.dac_step_mv(temperature);
            model.comparator_offset_mv = comparator;
        end else begin
            model.step_mv              = model.dac_step_mv(27.0);
            model.comparator_offset_mv = 1.5;
        end
        $display("logic_bench %s: %0d sites, DAC step %0.3f mV, comparator offset %0.2f mV", run_name,
                 PIXELS, model.step_mv, model.comparator_offset_mv);

        if (PRODUCT)
            product_run();
        else
            short_run(start_lp[0]);

        `CHECK(calibrations > 0, "no calibration completed")
        $display("logic_bench %s: %0d calibrations, %0d dummy frames", run_name, calibrations, dummies);
        $display("logic_bench %s done: %0d failures in %0d checks", run_name, failures, checks);
        $finish;
    end

endmodule
