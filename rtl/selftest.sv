// ---------------------------------------------------------------------------
// selftest.sv    sampler self-test controller
// ---------------------------------------------------------------------------

module selftest #(
    parameter int RECORD_LENGTH = 34_000_000
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       sample_bit,
    output logic [7:0] dither,
    output logic       stream_data,
    output logic       stream_valid,
    output logic       done
);

    // -----------------------------------------------------------------------
    // Record length
    // -----------------------------------------------------------------------
    localparam int COUNT_BITS = 26;

    if (RECORD_LENGTH < 1 || RECORD_LENGTH >= 2 ** COUNT_BITS) begin : length_check
        $error("RECORD_LENGTH %0d does not fit the %0d-bit record counter",
               RECORD_LENGTH, COUNT_BITS);
    end

    // Counter value that ends a record
    localparam logic [COUNT_BITS-1:0] LAST_COUNT = COUNT_BITS'(RECORD_LENGTH);

    logic [COUNT_BITS-1:0] count;        // bits streamed
    logic                  recording;
    logic                  accepted;     // start taken at this edge

    // A start is taken only between records.
    assign accepted = start && !recording;

    // -----------------------------------------------------------------------
    // Dither source
    // -----------------------------------------------------------------------
    dither_lfsr lfsr (
        .clk     (clk),
        .rst_n   (rst_n),
        .load    (accepted),
        .advance (1'b1),
        .dither  (dither)
    );

    // -----------------------------------------------------------------------
    // Record and stream
    // -----------------------------------------------------------------------
    // The comparator's latch holds the bit through reset, so it is taken
    // on the same falling edge that moves the dither code. The bit taken
    // at the n-th edge after the start was decided with the code set at
    // the edge before it, so the first bit belongs to the seed's code.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count        <= '0;
            recording    <= 1'b0;
            stream_data  <= 1'b0;
            stream_valid <= 1'b0;
            done         <= 1'b0;
        end else if (accepted) begin
            count        <= '0;
            recording    <= 1'b1;
            stream_valid <= 1'b0;
            done         <= 1'b0;
        end else if (recording) begin
            if (count != LAST_COUNT) begin
                count        <= count + 1'b1;
                stream_data  <= sample_bit;
                stream_valid <= 1'b1;
            end else begin
                recording    <= 1'b0;
                stream_valid <= 1'b0;
                done         <= 1'b1;
            end
        end
    end

endmodule
