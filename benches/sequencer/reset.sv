// Reset test of the wake-up sequencer: every X or Z output after a reset counts
`timescale 1ns / 1ps

module sequencer_reset;

    localparam real HALF_PERIOD_NS = 500.0;
    localparam int CASES = 3;

    logic CLK = 1'b0;
    always #(HALF_PERIOD_NS) CLK = ~CLK;

    // Case 0 has every input undriven at power-up and brings RST_N and EN up low. Cases 1 and 2 hold EN low
    // and RST_N high from the start, with no edge, and pulse RST_N (case 2 again after a wake-up).
    logic [CASES-1:0] rst_n = 3'b11x;
    logic [CASES-1:0] en = 3'b00x;
    logic [2:0]       delay = 3'bxxx;
    logic [CASES-1:0] bias_en, ce_en, ready;
    logic [CASES-1:0] judged = '0;

    for (genvar index = 0; index < CASES; index++) begin : dut
        furlet_seq seq (
            .CLK    (CLK),
            .RST_N  (rst_n[index]),
            .EN     (en[index]),
            .DELAY  (delay),
            .BIAS_EN(bias_en[index]),
            .CE_EN  (ce_en[index]),
            .READY  (ready[index])
        );
    end

    int samples = 0;
    int unknowns[CASES];
    int total = 0;

    task automatic sample;
        for (int index = 0; index < CASES; index++) begin
            if (!judged[index]) continue;
            samples++;
            if ($isunknown(bias_en[index])) unknowns[index]++;
            if ($isunknown(ce_en[index])) unknowns[index]++;
            if ($isunknown(ready[index])) unknowns[index]++;
        end
    endtask

    // sample points
    always @(posedge CLK) #5 sample();
    always @(negedge CLK) sample();
    always @(rst_n or en) #1 sample();

    // a reset starts each case's judgement
    for (genvar index = 0; index < CASES; index++) begin : start
        always @(negedge rst_n[index]) judged[index] = 1'b1;
    end

    task automatic clocks(input int count);
        repeat (count) @(posedge CLK);
    endtask

    task automatic set_en(input int index, input logic level);
        @(posedge CLK);
        #27;
        en[index] = level;
    endtask

    task automatic set_every_en(input logic level);
        fork
            set_en(0, level);
            set_en(1, level);
            set_en(2, level);
        join
    endtask

    task automatic pulse_rst_n(input int index);
        @(posedge CLK);
        #250;
        rst_n[index] = 1'b0;
        clocks(1);
        #250;
        rst_n[index] = 1'b1;
    endtask

    initial begin
        for (int index = 0; index < CASES; index++) unknowns[index] = 0;
        #10;
        rst_n[0] = 1'b0;
        en[0] = 1'b0;
        delay = 3'd2;
        clocks(2);
        pulse_rst_n(1);
        pulse_rst_n(2);
        #250;
        rst_n[0] = 1'b1;
        clocks(3);

        // a wake-up after each reset, and case 2 reset again with EN low once READY has stopped its counter
        set_every_en(1'b1);
        clocks(95);
        set_en(2, 1'b0);
        clocks(2);
        pulse_rst_n(2);
        clocks(2);
        set_en(2, 1'b1);
        clocks(100);
        set_every_en(1'b0);
        clocks(4);

        // a case whose reset never came counts all three outputs as unknown
        for (int index = 0; index < CASES; index++) begin
            if (!judged[index]) begin
                unknowns[index] += 3;
                $display("case %0d: no reset was applied", index);
            end
            $display("case %0d: %0d unknown outputs", index, unknowns[index]);
            total += unknowns[index];
        end
        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", total);
        $finish;
    end

endmodule
