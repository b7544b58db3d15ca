// ---------------------------------------------------------------------------
// hakpuf_model.sv    behavioural macro for the sequencer benches
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module hakpuf_model (
    input  logic        clk,
    input  logic        pwr,
    input  logic        ren,
    input  logic [3:0]  addr,
    output logic        wake,
    output logic [15:0] dout
);

    // Set by the bench
    logic [255:0] pattern;
    realtime      wake_delay   = 1203.0;
    bit           wake_stuck   = 1'b0;
    realtime      sense_delay  = 4.0;
    realtime      wake_release = 2.0;

    // Read back by the bench
    int           errors       = 0;
    int           words_read   = 0;
    int           ramps        = 0;

    int unsigned  ramp_id      = 0;
    int           next_word    = 0;

    initial begin
        wake = 1'b0;
        dout = 'x;
    end

    task automatic protocol_error(input string what);
        errors++;
        $display("MODEL %t: %s", $realtime, what);
    endtask

    // -----------------------------------------------------------------------
    // Rail and WAKE
    // -----------------------------------------------------------------------

    task automatic ramp(input int unsigned id);
        #(wake_delay);
        if (pwr === 1'b1 && id == ramp_id && !wake_stuck)
            wake = 1'b1;
    endtask

    always @(posedge pwr) begin
        ramp_id++;
        ramps++;
        next_word = 0;
        fork
            ramp(ramp_id);
        join_none
    end

    always @(negedge pwr) begin
        ramp_id++;
        wake <= #(wake_release) 1'b0;
    end

    // -----------------------------------------------------------------------
    // Reads
    // -----------------------------------------------------------------------

    // The latch is open while CLK is low with REN high, so DOUT follows the
    // addressed word one sense delay after the falling edge. A read of an
    // unpowered or still ramping array gives unknown bits.
    always @(negedge clk) begin
        if (ren === 1'b1) begin
            if (pwr !== 1'b1 || wake !== 1'b1) begin
                protocol_error("read while the rail is not up");
                dout <= #(sense_delay) 'x;
            end else begin
                if (addr !== 4'(next_word))
                    protocol_error($sformatf("word %0d read where word %0d was due", addr, next_word));
                next_word++;
                words_read++;
                dout <= #(sense_delay) pattern[{addr, 4'b0000} +: 16];
            end
        end else if (ren !== 1'b0)
            protocol_error("REN unknown at a falling edge");
    end

    // The macro has no input register, so A and REN may move only while CLK
    // is high. A reset may drop REN at any time, so a move is judged after
    // the step has settled and only while the rail stays up.
    always @(addr or ren) begin
        if (clk === 1'b0 && $realtime > 0) begin
            #0.001;
            if (pwr === 1'b1)
                protocol_error("A or REN moved while CLK was low");
        end
    end

    always @(posedge ren) begin
        if (pwr !== 1'b1)
            protocol_error("REN rose with PWR low");
    end

endmodule
