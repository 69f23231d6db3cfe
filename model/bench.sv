// Records of the model for the model bench: the reject deck's tone sequence, the seal noise, and a
// 1 kHz signal on electrode A that refers the noise to the input

`timescale 1ns / 1ps

module bench #(
    parameter real STEP = 1e-9,
    parameter bit  SWITCHING = 0
);
    import corner::*;

    localparam real PI = 3.14159265358979;
    localparam real BOLTZMANN = 1.380649e-23;

    logic  step = 1'b0;
    real   bath = 0.0;
    real   signal = 0.0;
    real   gate_a;
    real   gate_b;
    real   out_a;
    real   out_b;
    real   out;
    string record;
    int    file;

    channel #(.STEP(STEP), .SWITCHING(SWITCHING)) dut (.step, .bath, .signal, .gate_a, .gate_b, .out_a, .out_b, .out);

    // one step: sources at time t, the outputs settle, then every state takes them
    task automatic advance();
        #(STEP * 0.5e9) step = 1'b1;
        #(STEP * 0.5e9) step = 1'b0;
    endtask

    // As in the reject deck: 1 mV at 1 MHz on electrode A from 0.5 us to 3.5 us, then on the bath
    task automatic tone_record();
        real time_s;
        $fdisplay(file, "time gate_a out");
        for (int n = 0; n * STEP < 6.5e-6 - STEP / 2; n++) begin
            time_s = n * STEP;
            signal = (time_s >= 0.5e-6 && time_s < 3.5e-6) ? 1e-3 * $sin(2.0 * PI * 1e6 * (time_s - 0.5e-6)) : 0.0;
            bath = time_s >= 3.5e-6 ? 1e-3 * $sin(2.0 * PI * 1e6 * (time_s - 3.5e-6)) : 0.0;
            advance();
            if (time_s >= 1.5e-6 - STEP / 2)
                $fdisplay(file, "%.12e %.12e %.12e", time_s, gate_a, out);
        end
    endtask

    // The seal's thermal noise, 4kTR, as a source in series with it: a held Gaussian sample a step
    // has the one-sided density 2 sigma^2 STEP below half the step rate. The seed is fixed.
    task automatic noise_record(input int settle, input int samples);
        int  seed = 1;
        real sigma = $sqrt(2.0 * BOLTZMANN * (TEMPERATURE + 273.15) * SEAL / STEP);
        $fdisplay(file, "time out");
        for (int n = 0; n < settle + samples; n++) begin
            bath = sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
            advance();
            if (n >= settle)
                $fdisplay(file, "%.12e %.12e", n * STEP, out);
        end
    endtask

    task automatic gain_record(input int settle, input int samples);
        real time_s;
        $fdisplay(file, "time signal out");
        for (int n = 0; n < settle + samples; n++) begin
            time_s = n * STEP;
            signal = 1e-3 * $sin(2.0 * PI * 1e3 * time_s);
            advance();
            if (n >= settle)
                $fdisplay(file, "%.12e %.12e %.12e", time_s, signal, out);
        end
    endtask

    initial begin
        int settle;
        int samples;
        if (!$value$plusargs("record=%s", record)) begin
            $display("bench: no +record=tone|noise|gain");
            $fatal(1);
        end
        if (!$value$plusargs("settle=%d", settle))
            settle = 0;
        if (!$value$plusargs("samples=%d", samples))
            samples = 0;
        file = $fopen({record, ".txt"}, "w");
        if (record == "tone")
            tone_record();
        else if (record == "noise")
            noise_record(settle, samples);
        else if (record == "gain")
            gain_record(settle, samples);
        else begin
            $display("bench: no record %s", record);
            $fatal(1);
        end
        $fclose(file);
        $finish;
    end
endmodule
