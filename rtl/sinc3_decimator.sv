module sinc3_decimator (
    input  logic               clock,
    input  logic               reset_n,
    input  logic               modulator_bit,
    output logic [19:0]        word,
    output logic               valid
);

    // 190 taps summing to 2**18, so full scale needs 20 bits signed
    localparam int WIDTH = 20;
    localparam int RATIO = 64;
    localparam int COUNT_WIDTH = $clog2(RATIO);

    logic signed [WIDTH-1:0] step;
    logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic signed [WIDTH-1:0] delay1, delay2, delay3;
    logic signed [WIDTH-1:0] comb1, comb2, comb3;
    logic [COUNT_WIDTH-1:0]  count;
    logic                    decimate;

    assign step = modulator_bit ? WIDTH'(1) : -WIDTH'(1);

    // reset_n is asserted asynchronously and must be released in step with clock,
    // because nothing here synchronises its release

    // integrators at the bit rate
    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + step;
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end
    end

    // output rate
    assign decimate = count == COUNT_WIDTH'(RATIO - 1);

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) count <= '0;
        else          count <= count + 1'b1;
    end

    // combs, one output sample apart
    assign comb1 = integrator3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clock or negedge reset_n) begin
        if (!reset_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            word   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= decimate;
            if (decimate) begin
                delay1 <= integrator3;
                delay2 <= comb1;
                delay3 <= comb2;
                word   <= 20'(comb3);
            end
        end
    end

endmodule
