// ---------------------------------------------------------------------------
// hakpuf_seq.sv    power-up, readout and health sequencer
// ---------------------------------------------------------------------------

module hakpuf_seq (
    input  logic         clk,
    input  logic         rst_n,

    // Request and result
    input  logic         req,
    output logic         ready,
    output logic         busy,
    output logic         done,
    output logic         id_valid,
    output logic [255:0] id_bits,
    output logic [8:0]   ones_count,
    output logic         health_fail,
    output logic         wake_timeout,

    // Macro
    output logic         puf_pwr,
    output logic         puf_ren,
    output logic [3:0]   puf_addr,
    input  logic         puf_wake,
    input  logic [15:0]  puf_dout
);

    localparam int OFF_CYCLES     = 25;
    localparam int TIMEOUT_CYCLES = 256;
    localparam int SETTLE_CYCLES  = 8;
    localparam int HEALTH_MIN     = 96;
    localparam int HEALTH_MAX     = 160;

    typedef enum logic [2:0] {
        IDLE,
        RAMP,
        SETTLE,
        READ,
        FINISH
    } state_t;

    // -----------------------------------------------------------------------
    // WAKE synchroniser
    // -----------------------------------------------------------------------

    (* async_reg = "true" *) logic wake_meta;
    (* async_reg = "true" *) logic wake_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_meta <= 1'b0;
            wake_sync <= 1'b0;
        end else begin
            wake_meta <= puf_wake;
            wake_sync <= wake_meta;
        end
    end

    // -----------------------------------------------------------------------
    // Ones count
    // -----------------------------------------------------------------------

    // DOUT settles late in the cycle, so each word is counted one cycle
    // after it was sampled, from its own register.
    logic [15:0] last_word;
    logic        last_word_new;
    logic [4:0]  last_word_ones;
    logic [8:0]  ones_total;

    always_comb begin
        last_word_ones = '0;
        for (int bit_index = 0; bit_index < 16; bit_index++)
            last_word_ones += 5'(last_word[bit_index]);
    end

    assign ones_total = ones_count + (last_word_new ? 9'(last_word_ones) : 9'd0);

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    state_t     state;
    logic [7:0] count;
    logic       off_done;

    // PWR may rise on the edge that completes its 25th cycle low, so the
    // count stops one short of OFF_CYCLES.
    assign off_done = (count == 8'(OFF_CYCLES - 1));
    assign ready    = (state == IDLE) && off_done;
    assign busy     = (state != IDLE);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            count         <= '0;
            puf_pwr       <= 1'b0;
            puf_ren       <= 1'b0;
            puf_addr      <= '0;
            done          <= 1'b0;
            id_valid      <= 1'b0;
            id_bits       <= '0;
            last_word     <= '0;
            last_word_new <= 1'b0;
            ones_count    <= '0;
            health_fail   <= 1'b0;
            wake_timeout  <= 1'b0;
        end else begin
            done          <= 1'b0;
            last_word_new <= 1'b0;
            ones_count    <= ones_total;

            case (state)

                // Off time, then wait for a request
                IDLE: begin
                    if (!off_done)
                        count <= count + 8'd1;
                    else if (req) begin
                        state        <= RAMP;
                        count        <= '0;
                        puf_pwr      <= 1'b1;
                        id_valid     <= 1'b0;
                        ones_count   <= '0;
                        health_fail  <= 1'b0;
                        wake_timeout <= 1'b0;
                    end
                end

                // Ramp, until WAKE or the timeout
                RAMP: begin
                    if (wake_sync) begin
                        // The cycle that saw WAKE is the first settling cycle.
                        state <= SETTLE;
                        count <= 8'd1;
                    end else if (count == 8'(TIMEOUT_CYCLES - 1)) begin
                        state        <= IDLE;
                        count        <= '0;
                        puf_pwr      <= 1'b0;
                        done         <= 1'b1;
                        wake_timeout <= 1'b1;
                    end else
                        count <= count + 8'd1;
                end

                // Settling, then launch word 0
                SETTLE: begin
                    if (count == 8'(SETTLE_CYCLES - 1)) begin
                        state    <= READ;
                        puf_addr <= '0;
                        puf_ren  <= 1'b1;
                    end else
                        count <= count + 8'd1;
                end

                // Sample the word launched on the previous edge
                READ: begin
                    id_bits[{puf_addr, 4'b0000} +: 16] <= puf_dout;
                    last_word     <= puf_dout;
                    last_word_new <= 1'b1;

                    if (puf_addr == 4'd15) begin
                        state   <= FINISH;
                        count   <= '0;
                        puf_pwr <= 1'b0;
                        puf_ren <= 1'b0;
                    end else
                        puf_addr <= puf_addr + 4'd1;
                end

                // Last word counted, result out
                FINISH: begin
                    state       <= IDLE;
                    count       <= count + 8'd1;
                    done        <= 1'b1;
                    id_valid    <= 1'b1;
                    health_fail <= (ones_total < 9'(HEALTH_MIN)) || (ones_total > 9'(HEALTH_MAX));
                end

                // Unused codes
                default: begin
                    state   <= IDLE;
                    count   <= '0;
                    puf_pwr <= 1'b0;
                    puf_ren <= 1'b0;
                end

            endcase
        end
    end

endmodule
