// Slot sequencer and offset calibration for one Limscan half column.
// Every slot selects one site onto the column, pre-selects the next onto the dummy line, tracks the
// channel output on one sampling capacitor while the other is read, and strobes the comparator at the
// end. After reset the gates are fast-settled, a settle wait runs with ready low, and a five-frame
// successive-approximation search then finds each site's 5-bit DAC code, one bit a frame. A change of
// lp recalibrates in the new mode after one dummy frame that lets the DAC reference settle.

`timescale 1ns / 1ps

module ctrl #(
    parameter int PIXELS        = 200,
    parameter int FAST_CYCLES   = 400,     // 10 us at 40 MHz
    parameter int SETTLE_CYCLES = 640000   // 16 ms at 40 MHz
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              lp,
    input  logic              cal,
    input  logic              cmp,
    output logic [PIXELS-1:0] sel,
    output logic [PIXELS-1:0] pre,
    output logic              lpb,
    output logic              phi1,
    output logic              phi1b,
    output logic              phi2,
    output logic              phi2b,
    output logic              t0,
    output logic              t0b,
    output logic              t1,
    output logic              t1b,
    output logic              r0,
    output logic              r0b,
    output logic              r1,
    output logic              r1b,
    output logic              strobe,
    output logic [4:0]        dac,
    output logic              dh,
    output logic              ready
);

    localparam int SITE_BITS  = PIXELS > 1 ? $clog2(PIXELS) : 1;
    localparam int WAIT_BITS  = $clog2(SETTLE_CYCLES + FAST_CYCLES + 2);
    localparam int SLOT_FULL  = 20;
    localparam int SLOT_LOW   = 80;
    localparam int MIDSCALE   = 16;
    localparam logic [6:0] LAST_FULL = 7'(SLOT_FULL - 1);
    localparam logic [6:0] LAST_LOW  = 7'(SLOT_LOW - 1);
    localparam logic [6:0] READ_LEAD = 7'd2;   // cycles from the read swap to the tracking switch opening

    typedef enum logic [1:0] {FAST, SETTLE, CALIBRATE, RUN} state_t;

    state_t                 state, state_next;
    logic [6:0]             cycle, cycle_next;
    logic [SITE_BITS-1:0]   site, site_next, pre_site;
    logic [2:0]             frame, frame_next;
    logic [WAIT_BITS-1:0]   wait_count;
    logic                   low_power, low_power_next;
    logic                   pingpong, pingpong_next;
    logic                   fresh;
    logic                   warming, warming_next;
    logic [1:0]             lp_sync;
    logic [2:0]             cal_sync;
    logic                   cal_request;
    logic                   lp_synced;
    logic [4:0]             code [PIXELS];
    logic [4:0]             trial;

    logic slot_last, frame_last, restart, mode_change, wait_done, cal_start, track_next, swap_next;

    // input synchronisers
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            lp_sync  <= '0;
            cal_sync <= '0;
        end else begin
            lp_sync  <= {lp_sync[0], lp};
            cal_sync <= {cal_sync[1:0], cal};
        end

    // slot and frame timing
    assign slot_last   = cycle == (low_power ? LAST_LOW : LAST_FULL);
    assign frame_last  = slot_last && site == SITE_BITS'(PIXELS - 1);
    assign lp_synced   = lp_sync[1];
    assign mode_change = lp_synced != low_power;
    assign wait_done   = wait_count == '0;
    assign restart     = mode_change || cal_request;
    assign trial       = code[site] | (5'b10000 >> frame);

    always_comb begin
        state_next     = state;
        frame_next     = frame;
        low_power_next = low_power;
        warming_next   = warming;
        cycle_next     = slot_last ? '0 : cycle + 7'd1;
        site_next      = !slot_last ? site : frame_last ? '0 : site + SITE_BITS'(1);
        pingpong_next  = slot_last ? !pingpong : pingpong;

        if (state == FAST && wait_done)
            state_next = SETTLE;

        // A mode change or a cal edge never shortens the settle wait: both wait for its end, and the
        // calibration then runs in the mode selected by that time.
        if (frame_last) begin
            low_power_next = lp_synced;
            case (state)
                SETTLE:    if (wait_done) begin
                               state_next = CALIBRATE;
                               frame_next = '0;
                           end
                CALIBRATE: if (restart || warming)
                               frame_next = '0;
                           else if (frame == 3'd4) begin
                               state_next = RUN;
                               frame_next = '0;
                           end else
                               frame_next = frame + 3'd1;
                RUN:       if (restart) begin
                               state_next = CALIBRATE;
                               frame_next = '0;
                           end
                default:   ;
            endcase
        end
        cal_start  = frame_last && state_next == CALIBRATE && frame_next == '0;

        // After a mode change the DAC reference moves by a factor of four through a microsecond-scale
        // time constant, so the first calibration frame in the new mode is a dummy that decides nothing.
        if (frame_last)
            warming_next = cal_start && low_power_next != low_power;
        track_next = cycle_next != (low_power_next ? LAST_LOW : LAST_FULL);
        swap_next  = cycle_next >= (low_power_next ? LAST_LOW : LAST_FULL) - READ_LEAD;
    end

    // sequencer state
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= FAST;
            cycle       <= '0;
            site        <= '0;
            frame       <= '0;
            low_power   <= 1'b0;
            pingpong    <= 1'b0;
            wait_count  <= WAIT_BITS'(FAST_CYCLES);
            cal_request <= 1'b0;
            fresh       <= 1'b1;
            warming     <= 1'b0;
        end else begin
            state     <= state_next;
            cycle     <= cycle_next;
            site      <= site_next;
            frame     <= frame_next;
            low_power <= low_power_next;
            pingpong  <= pingpong_next;
            warming   <= warming_next;

            if (state == FAST && wait_done)
                wait_count <= WAIT_BITS'(SETTLE_CYCLES);
            else if (!wait_done)
                wait_count <= wait_count - WAIT_BITS'(1);

            if (cal_start)
                cal_request <= 1'b0;
            else if (cal_sync[1] && !cal_sync[2])
                cal_request <= 1'b1;

            if (state != RUN)
                fresh <= 1'b1;
            else if (slot_last)
                fresh <= 1'b0;
        end

    // calibration codes: a kept bit means the output difference was still positive at trial + half step
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int index = 0; index < PIXELS; index++)
                code[index] <= 5'(MIDSCALE);
        end else if (cal_start) begin
            for (int index = 0; index < PIXELS; index++)
                code[index] <= '0;
        end else if (slot_last && state == CALIBRATE && !warming && cmp) begin
            code[site] <= trial;
        end

    // registered outputs on the rising edge
    assign pre_site = site_next == SITE_BITS'(PIXELS - 1) ? '0 : site_next + SITE_BITS'(1);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            // Site 0 stays on the column and site 1 on the dummy line during reset, so the first
            // stage keeps its working point, and both capacitors track so no sampler node floats.
            sel    <= PIXELS'(1);
            pre    <= PIXELS'(2);
            lpb    <= 1'b1;
            t0     <= 1'b1;
            t1     <= 1'b1;
            r0     <= 1'b1;
            r1     <= 1'b0;
            strobe <= 1'b0;
            dac    <= 5'(MIDSCALE);
            dh     <= 1'b0;
            ready  <= 1'b0;
        end else begin
            sel    <= PIXELS'(1) << site_next;
            pre    <= PIXELS'(1) << pre_site;
            lpb    <= !low_power_next;
            // The read switches swap while the capacitor about to be held still tracks, so the
            // tracking buffer, not the held capacitor, charges the output follower's input, and no
            // charge of the previous pixel reaches the new sample.
            t0     <= track_next && !pingpong_next;
            t1     <= track_next && pingpong_next;
            r0     <= pingpong_next ^ swap_next;
            r1     <= !(pingpong_next ^ swap_next);
            strobe <= !track_next;
            // The held sample is valid from the second slot after calibration.
            ready  <= state_next == RUN && state == RUN && (slot_last || !fresh);
            if (state_next == CALIBRATE) begin
                dac <= (cal_start ? 5'd0 : code[site_next]) | (5'b10000 >> frame_next);
                dh  <= 1'b1;
            end else begin
                dac <= code[site_next];
                dh  <= 1'b0;
            end
        end

    assign t0b = !t0;
    assign t1b = !t1;
    assign r0b = !r0;
    assign r1b = !r1;

    // switched-capacitor phases on the falling edge, 25 ns each in a 100 ns period
    logic [1:0] phase;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            phase <= '0;
            phi1  <= 1'b1;
            phi2  <= 1'b1;
            phi1b <= 1'b0;
            phi2b <= 1'b0;
        end else begin
            phase <= phase + 2'd1;
            phi1  <= state == FAST || phase == 2'd3;
            phi2  <= state == FAST || phase == 2'd1;
            phi1b <= !(state == FAST || phase == 2'd3);
            phi2b <= !(state == FAST || phase == 2'd1);
        end

endmodule
