// Gain step of the model: VCTL from 35 dB to maximum gain and back, output envelope against time.
`timescale 1ns / 1ps

module pisvga_model_step_tb;

    localparam real FREQUENCY = 40.0e6;
    localparam real AMPLITUDE = 0.2e-3;   // V, differential input
    localparam real STEP_NS = 0.5;
    localparam real LOW_GAIN_VCTL = 0.729; // 35 dB at tt
    localparam integer PERIOD_STEPS = 50;
    localparam integer WINDOW_PERIODS = 4;

    real vinp, vinn, vctl, voutp, voutn;
    logic short, fast, clkc, cmpo;
    logic [4:0] d;
    real in_phase, quadrature, phase, envelope;
    integer sample;

    pisvga_model dut (.vinp(vinp), .vinn(vinn), .vctl(vctl), .short(short), .fast(fast), .clkc(clkc),
                      .d(d), .voutp(voutp), .voutn(voutn), .cmpo(cmpo));

    // STIMULUS
    initial begin
        short = 0;
        fast = 0;
        clkc = 0;
        d = 5'd16;
        vctl = LOW_GAIN_VCTL;
        vinp = 0.0;
        vinn = 0.0;
        #(STEP_NS / 2);
        $display("time_us envelope_mv vctl");
        for (sample = 0; sample < 40 * PERIOD_STEPS * WINDOW_PERIODS * 10; sample = sample + 1) begin
            if (sample == 10 * PERIOD_STEPS * WINDOW_PERIODS * 10) vctl = 0.0;
            if (sample == 25 * PERIOD_STEPS * WINDOW_PERIODS * 10) vctl = LOW_GAIN_VCTL;
            phase = 2.0 * 3.14159265358979 * FREQUENCY * $realtime * 1.0e-9;
            vinp = 0.5 * AMPLITUDE * $sin(phase);
            vinn = -vinp;
            if (sample % (PERIOD_STEPS * WINDOW_PERIODS) == 0) begin
                if (sample > 0) begin
                    envelope = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / (PERIOD_STEPS * WINDOW_PERIODS);
                    if ((sample / (PERIOD_STEPS * WINDOW_PERIODS)) % 5 == 0)
                        $display("%0.4f %0.5g %0.3f", $realtime * 1.0e-3, envelope * 1.0e3, vctl);
                end
                in_phase = 0.0;
                quadrature = 0.0;
            end
            in_phase = in_phase + (voutp - voutn) * $sin(phase);
            quadrature = quadrature + (voutp - voutn) * $cos(phase);
            #(STEP_NS);
        end
        $finish;
    end

endmodule
