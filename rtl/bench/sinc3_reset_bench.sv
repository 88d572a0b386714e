`timescale 1ns / 1ps

module sinc3_reset_bench;

    localparam int RESET_CYCLES = 4;
    localparam int CHECKED_CYCLES = 320;

    logic               clock = 1'b0;
    logic               reset_n = 1'b1;
    logic               modulator_bit = 1'b0;
    logic signed [19:0] word;
    logic               valid;
    int                 unknown_outputs = 0;
    int                 samples = 0;
    integer             seed = 7;

    sinc3_decimator decimator (.*);

    always #78.125 clock = ~clock;

    // count output bits that are x or z
    task automatic check_outputs();
        for (int index = 0; index < 20; index++)
            if ($isunknown(word[index])) unknown_outputs++;
        if ($isunknown(valid)) unknown_outputs++;
        samples++;
    endtask

    initial begin
        // two clocks with every register unknown, then reset
        repeat (2) @(negedge clock) modulator_bit = ~modulator_bit;
        reset_n = 1'b0;
        repeat (RESET_CYCLES) @(negedge clock) modulator_bit = ~modulator_bit;
        reset_n = 1'b1;

        // sample between edges, where the outputs are stable
        check_outputs();
        repeat (CHECKED_CYCLES) begin
            @(negedge clock);
            check_outputs();
            modulator_bit = $random(seed);
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
