// Reset test of ctrl in Icarus: every input and register unknown at time zero, then reset

`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD_NS = 25.0;
    localparam int  EDGES     = 20;

    // inputs unknown until driven
    logic clk, rst_n, lp, cal, cmp;

    // the product build and the co-simulation build of the decks
    logic [199:0] product_sel, product_pre;
    logic [2:0]   cosim_sel, cosim_pre;
    logic [15:0]  product_lines, cosim_lines;
    logic [4:0]   product_dac, cosim_dac;

    ctrl product (
        .clk, .rst_n, .lp, .cal, .cmp, .sel(product_sel), .pre(product_pre),
        .lpb(product_lines[0]), .phi1(product_lines[1]), .phi1b(product_lines[2]),
        .phi2(product_lines[3]), .phi2b(product_lines[4]), .t0(product_lines[5]),
        .t0b(product_lines[6]), .t1(product_lines[7]), .t1b(product_lines[8]), .r0(product_lines[9]),
        .r0b(product_lines[10]), .r1(product_lines[11]), .r1b(product_lines[12]),
        .strobe(product_lines[13]), .dac(product_dac), .dh(product_lines[14]),
        .ready(product_lines[15])
    );

    ctrl #(.PIXELS(3), .FAST_CYCLES(0), .SETTLE_CYCLES(0)) cosim (
        .clk, .rst_n, .lp, .cal, .cmp, .sel(cosim_sel), .pre(cosim_pre),
        .lpb(cosim_lines[0]), .phi1(cosim_lines[1]), .phi1b(cosim_lines[2]), .phi2(cosim_lines[3]),
        .phi2b(cosim_lines[4]), .t0(cosim_lines[5]), .t0b(cosim_lines[6]), .t1(cosim_lines[7]),
        .t1b(cosim_lines[8]), .r0(cosim_lines[9]), .r0b(cosim_lines[10]), .r1(cosim_lines[11]),
        .r1b(cosim_lines[12]), .strobe(cosim_lines[13]), .dac(cosim_dac), .dh(cosim_lines[14]),
        .ready(cosim_lines[15])
    );

    string names [16] = '{"lpb", "phi1", "phi1b", "phi2", "phi2b", "t0", "t0b", "t1", "t1b", "r0", "r0b",
                          "r1", "r1b", "strobe", "dh", "ready"};

    // every output bit, and each one that was ever unknown, counted once
    localparam int WIDTH = 2 * 200 + 2 * 3 + 2 * 16 + 2 * 5;

    logic [WIDTH-1:0] outputs;
    bit   [WIDTH-1:0] seen = '0;
    int               unknown = 0;
    longint           looked = 0;

    assign outputs = {product_sel, product_pre, product_lines, product_dac,
                      cosim_sel, cosim_pre, cosim_lines, cosim_dac};

    function automatic string bit_name(input int index);
        int from_top = WIDTH - 1 - index;
        string build = "product";
        if (from_top >= 200 + 200 + 16 + 5) begin
            build = "cosim";
            from_top -= 200 + 200 + 16 + 5;
            if (from_top < 3)
                return $sformatf("%s.sel[%0d]", build, 2 - from_top);
            if (from_top < 6)
                return $sformatf("%s.pre[%0d]", build, 5 - from_top);
            from_top -= 6;
        end else begin
            if (from_top < 200)
                return $sformatf("%s.sel[%0d]", build, 199 - from_top);
            if (from_top < 400)
                return $sformatf("%s.pre[%0d]", build, 399 - from_top);
            from_top -= 400;
        end
        if (from_top < 16)
            return $sformatf("%s.%s", build, names[15 - from_top]);
        return $sformatf("%s.dac[%0d]", build, 20 - from_top);
    endfunction

    task automatic look(input string when);
        for (int index = 0; index < WIDTH; index++) begin
            looked++;
            if ($isunknown(outputs[index]) && !seen[index]) begin
                seen[index] = 1'b1;
                unknown++;
                $display("logic_reset: UNKNOWN %s is %b at %0.1f ns (%s)", bit_name(index),
                         outputs[index], $realtime, when);
            end
        end
    endtask

    // The clock starts inside reset, and lp and cal are driven before its release. The comparator's
    // latch has no reset, so cmp stays unknown throughout.
    initial begin
        #10 rst_n = 1'b0;
        #10 look("reset asserted, clock and inputs unknown");

        clk = 1'b0;
        lp  = 1'b0;
        cal = 1'b0;
        repeat (4) #(PERIOD_NS / 2.0) clk = !clk;
        #1 look("reset asserted, clock running");

        #2 rst_n = 1'b1;
        for (int edge_index = 1; edge_index <= EDGES; edge_index++) begin
            #(PERIOD_NS / 2.0 - 3.0) clk = !clk;
            #3 look($sformatf("clock edge %0d after release", edge_index));
        end

        $display("logic_reset done: %0d unknown output bits in %0d bit checks", unknown, looked);
        $finish;
    end

endmodule
