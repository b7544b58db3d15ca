// ---------------------------------------------------------------------------
// hakpuf_seq_reset_tb.sv    unknown outputs of the sequencer around reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module hakpuf_seq_reset_tb;

    localparam realtime PERIOD     = 20.0;
    localparam int      DONE_LIMIT = 1000;

    logic         clk = 1'b0;
    logic         rst_n;
    logic         req;
    logic         ready;
    logic         busy;
    logic         done;
    logic         id_valid;
    logic [255:0] id_bits;
    logic [8:0]   ones_count;
    logic         health_fail;
    logic         wake_timeout;
    logic         puf_pwr;
    logic         puf_ren;
    logic [3:0]   puf_addr;
    logic         puf_wake;
    logic [15:0]  puf_dout;

    // WAKE is unknown while the bench says so, DOUT until the first read
    logic model_wake;
    bit   wake_unknown = 1'b1;

    assign puf_wake = wake_unknown ? 1'bx : model_wake;

    hakpuf_seq dut (.*);

    hakpuf_model macro (
        .clk  (clk),
        .pwr  (puf_pwr),
        .ren  (puf_ren),
        .addr (puf_addr),
        .wake (model_wake),
        .dout (puf_dout)
    );

    initial forever begin
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    end

    // -----------------------------------------------------------------------
    // Unknown outputs
    // -----------------------------------------------------------------------

    int  unknowns = 0;
    int  samples  = 0;
    bit  judging  = 1'b0;

    task automatic judge(input string port, input logic [255:0] value);
        if ($isunknown(value)) begin
            unknowns++;
            $display("UNKNOWN %t: %s = %h", $realtime, port, value);
        end
    endtask

    task automatic judge_outputs();
        samples++;
        judge("ready",        256'(ready));
        judge("busy",         256'(busy));
        judge("done",         256'(done));
        judge("id_valid",     256'(id_valid));
        judge("id_bits",      id_bits);
        judge("ones_count",   256'(ones_count));
        judge("health_fail",  256'(health_fail));
        judge("wake_timeout", 256'(wake_timeout));
        judge("puf_pwr",      256'(puf_pwr));
        judge("puf_ren",      256'(puf_ren));
        judge("puf_addr",     256'(puf_addr));
    endtask

    // Twice a cycle, just after the rising edge and at the falling edge
    always @(posedge clk) if (judging) #1 judge_outputs();
    always @(negedge clk) if (judging) judge_outputs();

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------

    int completed = 0;
    int timeouts  = 0;

    task automatic run_request(input logic [255:0] pattern, input bit stuck);
        bit seen = 1'b0;
        macro.pattern    = pattern;
        macro.wake_stuck = stuck;
        req = 1'b1;
        do @(negedge clk); while (busy !== 1'b1);
        req = 1'b0;
        for (int cycle = 0; cycle < DONE_LIMIT && !seen; cycle++) begin
            @(negedge clk);
            seen = (done === 1'b1);
        end
        if (seen && wake_timeout === 1'b1) timeouts++;
        else if (seen) completed++;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        macro.pattern = {16{16'h5a0f}};

        // Reset with every input unknown
        req   = 1'bx;
        rst_n = 1'b0;
        #1 judging = 1'b1;
        repeat (4) @(negedge clk);
        req          = 1'b0;
        wake_unknown = 1'b0;
        #4 rst_n = 1'b1;

        // A read, a timeout and a read again
        repeat (40) @(negedge clk);
        run_request({16{16'hc3a5}}, 1'b0);
        run_request({16{16'h0ff0}}, 1'b1);
        run_request({16{16'h1234}}, 1'b0);

        // Reset during a read, then a read again
        macro.wake_stuck = 1'b0;
        req = 1'b1;
        do @(negedge clk); while (!(puf_ren === 1'b1 && puf_addr == 4'd9));
        req = 1'b0;
        #3 rst_n = 1'b0;
        repeat (2) @(negedge clk);
        #5 rst_n = 1'b1;
        run_request({16{16'h8001}}, 1'b0);

        repeat (40) @(negedge clk);
        judging = 1'b0;
        if (completed != 3 || timeouts != 1)
            $fatal(1, "reset test ran %0d reads and %0d timeouts, not 3 and 1", completed, timeouts);
        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

    initial begin
        #1ms;
        $fatal(1, "reset test did not finish");
    end

endmodule
