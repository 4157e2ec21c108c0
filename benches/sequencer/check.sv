// Self-checking testbench of the wake-up sequencer against its reference model
`timescale 1ns / 1ps

module sequencer_check;

    localparam real FAST_PERIOD_NS = 952.4;
    localparam real SLOW_PERIOD_NS = 1052.6;
    localparam int RUNS_TO_READY = 5;
    localparam int REPORTED = 20;

    // EN low and RST_N high from the start, as a pin that was held before power-up
    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       EN = 1'b0;
    logic [2:0] DELAY = 3'd0;
    real        period_ns = FAST_PERIOD_NS;
    real        half_period = FAST_PERIOD_NS / 2.0;

    logic bias_en, ce_en, ready;
    logic model_bias_en, model_ce_en, model_ready;

    furlet_seq dut (
        .CLK    (CLK),
        .RST_N  (RST_N),
        .EN     (EN),
        .DELAY  (DELAY),
        .BIAS_EN(bias_en),
        .CE_EN  (ce_en),
        .READY  (ready)
    );

    sequencer_model model (
        .CLK    (CLK),
        .RST_N  (RST_N),
        .EN     (EN),
        .DELAY  (DELAY),
        .BIAS_EN(model_bias_en),
        .CE_EN  (model_ce_en),
        .READY  (model_ready)
    );

    always #(half_period) CLK = ~CLK;

    int    checks = 0;
    int    failures = 0;
    int    ready_rises = 0;
    int    seed = 7;
    bit    checking = 1'b0;
    string phase = "power-up";

    task automatic compare(input string moment);
        checks++;
        if ({bias_en, ce_en, ready} !== {model_bias_en, model_ce_en, model_ready}) begin
            failures++;
            if (failures <= REPORTED)
                $display("mismatch at %0.1f ns, %s, %s, DELAY %0d: BIAS_EN CE_EN READY %b%b%b, model %b%b%b",
                         $realtime, moment, phase, DELAY, bias_en, ce_en, ready,
                         model_bias_en, model_ce_en, model_ready);
        end
    endtask

    // comparison points
    always @(posedge CLK)
        if (checking) #5 compare("after rising CLK");

    always @(negedge CLK)
        if (checking) compare("at falling CLK");

    always @(EN or RST_N)
        if (checking) #1 compare("after EN or RST_N");

    always @(posedge model_ready) ready_rises++;

    // stimulus
    task automatic clocks(input int count);
        repeat (count) @(posedge CLK);
    endtask

    // the chip moves EN 25 to 30 ns after a rising CLK edge
    task automatic set_en(input logic level);
        int spread;
        @(posedge CLK);
        spread = $unsigned($random(seed)) % 5001;
        #(25.0 + spread / 1000.0);
        EN = level;
    endtask

    // RST_N is asynchronous, so it moves a quarter period after an edge
    task automatic pulse_rst_n(input int length);
        @(posedge CLK);
        #(half_period / 2.0);
        RST_N = 1'b0;
        clocks(length);
        #(half_period / 2.0);
        RST_N = 1'b1;
    endtask

    function automatic int ce_clock(input logic [2:0] code);
        return 8 * (((code < 2) ? 2 : code) + 1);
    endfunction

    task automatic wake_to_ready;
        set_en(1'b1);
        clocks(1 + ce_clock(DELAY) + 64 + 3);
        set_en(1'b0);
        clocks(4);
    endtask

    // nothing is known before the first reset, so the comparisons start with it
    initial begin
        clocks(2);
        phase = "RST_N pulse after power-up with EN low";
        fork
            pulse_rst_n(2);
            begin
                @(negedge RST_N);
                checking = 1'b1;
            end
        join
        clocks(2);

        for (int slow = 0; slow < 2; slow++) begin
            period_ns = slow ? SLOW_PERIOD_NS : FAST_PERIOD_NS;
            half_period = period_ns / 2.0;
            clocks(2);
            for (int code = 0; code < 8; code++) begin
                DELAY = 3'(code);
                clocks(1);

                phase = $sformatf("full wake-up, period %0.1f ns", period_ns);
                wake_to_ready();

                phase = $sformatf("EN dropped before CE_EN, period %0.1f ns", period_ns);
                set_en(1'b1);
                clocks(ce_clock(DELAY) / 2);
                set_en(1'b0);
                clocks(2);
                wake_to_ready();

                phase = $sformatf("EN dropped between CE_EN and READY, period %0.1f ns", period_ns);
                set_en(1'b1);
                clocks(1 + ce_clock(DELAY) + 20);
                set_en(1'b0);
                clocks(1);
                wake_to_ready();

                phase = $sformatf("RST_N pulse with EN low, period %0.1f ns", period_ns);
                pulse_rst_n(3);
                clocks(1);
                wake_to_ready();

                phase = $sformatf("RST_N pulse during the count, period %0.1f ns", period_ns);
                set_en(1'b1);
                clocks(10);
                pulse_rst_n(2);
                clocks(1 + ce_clock(DELAY) + 64 + 3);
                set_en(1'b0);
                clocks(4);
            end
        end

        // a bench that never reached READY would compare nothing of the count
        if (ready_rises != RUNS_TO_READY * 8 * 2) begin
            failures++;
            $display("the model's READY rose %0d times, the stimulus should give %0d", ready_rises,
                     RUNS_TO_READY * 8 * 2);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
