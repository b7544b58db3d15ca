// ---------------------------------------------------------------------------
// hakpuf_seq_tb.sv    self-checking bench of the sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module hakpuf_seq_tb;

    localparam realtime PERIOD         = 20.0;
    localparam int      OFF_CYCLES     = 25;
    localparam int      TIMEOUT_CYCLES = 256;
    localparam int      WAKE_TO_READ   = 10;
    localparam int      WORDS          = 16;
    localparam int      DONE_LIMIT     = 1000;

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

    hakpuf_seq dut (.*);

    hakpuf_model macro (
        .clk  (clk),
        .pwr  (puf_pwr),
        .ren  (puf_ren),
        .addr (puf_addr),
        .wake (puf_wake),
        .dout (puf_dout)
    );

    // -----------------------------------------------------------------------
    // Clock and checks
    // -----------------------------------------------------------------------

    // The edge count moves before CLK rises, so it names the current cycle
    // in every process that wakes on that edge.
    int edges = 0;

    initial forever begin
        #(PERIOD / 2);
        edges++;
        clk = 1'b1;
        #(PERIOD / 2);
        clk = 1'b0;
    end

    int failures = 0;
    int checks   = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %t: %s", $realtime, what);
        end
    endtask

    // -----------------------------------------------------------------------
    // Monitors
    // -----------------------------------------------------------------------

    // Off time after every PWR fall and after reset
    realtime fall_time    = 0.0;
    int      release_edge = 0;
    int      rise_edge    = 0;
    int      fall_edge    = 0;
    int      last_off     = 0;
    int      last_on      = 0;
    int      off_checks   = 0;

    always @(puf_pwr) begin
        if (puf_pwr === 1'b1) begin
            last_off  = int'(($realtime - fall_time) / PERIOD + 0.001);
            rise_edge = edges;
            off_checks++;
            check($realtime - fall_time >= OFF_CYCLES * PERIOD - 0.001,
                  $sformatf("PWR low for %.1f ns before it rose", $realtime - fall_time));
            check(edges - release_edge >= OFF_CYCLES,
                  $sformatf("PWR rose %0d cycles after reset", edges - release_edge));
        end else begin
            fall_time = $realtime;
            fall_edge = edges;
            last_on   = edges - rise_edge;
        end
    end

    // WAKE to the launch of word 0
    int wake_edge   = -1;
    int launch_edge = -1;

    always @(posedge puf_wake) wake_edge = edges;

    always @(posedge puf_ren) begin
        launch_edge = edges;
        check(edges - wake_edge == WAKE_TO_READ,
              $sformatf("word 0 launched %0d cycles after WAKE", edges - wake_edge));
    end

    // Handshake, sampled between edges
    int  done_pulses = 0;
    bit  done_before = 1'b0;

    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            if (done === 1'b1) done_pulses++;
            check(!(done === 1'b1 && done_before), "done high for two cycles");
            check(!(ready === 1'b1 && busy === 1'b1), "ready and busy together");
            check(!(puf_pwr === 1'b1 && busy !== 1'b1), "PWR high while not busy");
            check(!(puf_ren === 1'b1 && puf_pwr !== 1'b1), "REN high with PWR low");
            done_before = (done === 1'b1);
        end
    end

    // -----------------------------------------------------------------------
    // Patterns
    // -----------------------------------------------------------------------

    function automatic logic [255:0] pattern_with_ones(input int ones, input int unsigned seed);
        logic [255:0] pattern = '0;
        int unsigned  state   = seed;
        int           placed  = 0;
        while (placed < ones) begin
            state ^= state << 13;
            state ^= state >> 17;
            state ^= state << 5;
            if (!pattern[state % 256]) begin
                pattern[state % 256] = 1'b1;
                placed++;
            end
        end
        return pattern;
    endfunction

    function automatic int count_ones(input logic [255:0] pattern);
        int ones = 0;
        for (int index = 0; index < 256; index++)
            ones += int'(pattern[index]);
        return ones;
    endfunction

    // -----------------------------------------------------------------------
    // Requests
    // -----------------------------------------------------------------------

    logic [255:0] last_bits;

    task automatic wait_done(input string name, output bit seen);
        seen = 1'b0;
        for (int cycle = 0; cycle < DONE_LIMIT && !seen; cycle++) begin
            @(negedge clk);
            seen = (done === 1'b1);
        end
        check(seen, $sformatf("%s: no done within %0d cycles", name, DONE_LIMIT));
    endtask

    // Results of a request whose done is high now
    task automatic check_result(input string name, input logic [255:0] pattern,
                                input bit timeout, input int words_before);
        int ones;
        ones = count_ones(pattern);
        check(puf_pwr === 1'b0 && puf_ren === 1'b0, $sformatf("%s: PWR or REN high at done", name));
        check(wake_timeout === timeout, $sformatf("%s: wake_timeout %b", name, wake_timeout));
        if (timeout) begin
            check(id_valid === 1'b0, $sformatf("%s: id_valid after a timeout", name));
            check(health_fail === 1'b0, $sformatf("%s: health_fail after a timeout", name));
            check(macro.words_read == words_before, $sformatf("%s: words read before WAKE", name));
            check(last_on == TIMEOUT_CYCLES, $sformatf("%s: PWR high %0d cycles", name, last_on));
        end else begin
            check(id_valid === 1'b1, $sformatf("%s: id_valid low", name));
            check(id_bits === pattern, $sformatf("%s: id_bits %h", name, id_bits));
            check(ones_count === 9'(ones), $sformatf("%s: ones_count %0d against %0d", name, ones_count, ones));
            check(health_fail === (ones < 96 || ones > 160),
                  $sformatf("%s: health_fail %b at %0d ones", name, health_fail, ones));
            check(macro.words_read - words_before == WORDS,
                  $sformatf("%s: %0d words read", name, macro.words_read - words_before));
            check(fall_edge - launch_edge == WORDS,
                  $sformatf("%s: PWR fell %0d cycles after word 0", name, fall_edge - launch_edge));
            check(edges - fall_edge == 1, $sformatf("%s: done %0d cycles after PWR fell", name, edges - fall_edge));
            last_bits = pattern;
        end
    endtask

    task automatic request(input string name, input logic [255:0] pattern,
                           input realtime wake_delay, input bit stuck, input bit timeout);
        int words_before;
        bit seen;
        if (id_valid === 1'b1)
            check(id_bits === last_bits, $sformatf("%s: id_bits moved while idle", name));
        macro.pattern    = pattern;
        macro.wake_delay = wake_delay;
        macro.wake_stuck = stuck;
        words_before     = macro.words_read;
        req = 1'b1;
        do @(negedge clk); while (busy !== 1'b1);
        req = 1'b0;
        check(id_valid === 1'b0 && wake_timeout === 1'b0 && health_fail === 1'b0,
              $sformatf("%s: results not cleared at the request", name));
        wait_done(name, seen);
        if (seen)
            check_result(name, pattern, timeout, words_before);
    endtask

    // -----------------------------------------------------------------------
    // Sequence of tests
    // -----------------------------------------------------------------------

    localparam realtime WAKE_DELAY = 1203.0;

    logic [255:0] counts [4];
    int           count_values [4] = '{95, 96, 160, 161};
    int           pulses_before;
    int           words_before;
    bit           seen;

    initial begin
        $timeformat(-9, 1, " ns", 0);
        req   = 1'b0;
        rst_n = 1'b0;

        // Reset
        #3;
        check(puf_pwr === 1'b0 && puf_ren === 1'b0 && done === 1'b0 && id_valid === 1'b0 &&
              ready === 1'b0 && busy === 1'b0 && wake_timeout === 1'b0 && health_fail === 1'b0,
              "outputs during reset");
        repeat (3) @(negedge clk);
        #3 rst_n = 1'b1;
        release_edge = edges;

        // One request with 128 ones
        request("single", pattern_with_ones(128, 32'd1), WAKE_DELAY, 1'b0, 1'b0);

        // Back-to-back requests at 95, 96, 160 and 161 ones
        for (int index = 0; index < 4; index++) begin
            counts[index] = pattern_with_ones(count_values[index], 32'd100 + index);
            check(count_ones(counts[index]) == count_values[index],
                  $sformatf("pattern of %0d ones holds %0d", count_values[index], count_ones(counts[index])));
        end
        macro.pattern    = counts[0];
        macro.wake_delay = WAKE_DELAY + 45.0;
        req = 1'b1;
        for (int index = 0; index < 4; index++) begin
            words_before = macro.words_read;
            wait_done($sformatf("ones %0d", count_values[index]), seen);
            if (seen)
                check_result($sformatf("ones %0d", count_values[index]), counts[index], 1'b0, words_before);
            if (index < 3) begin
                macro.pattern = counts[index + 1];
                do @(negedge clk); while (busy !== 1'b1);
                check(last_off == OFF_CYCLES, $sformatf("back-to-back off time %0d cycles", last_off));
            end
        end
        req = 1'b0;

        // Reset during a read
        macro.pattern    = pattern_with_ones(130, 32'd7);
        macro.wake_delay = WAKE_DELAY;
        pulses_before    = done_pulses;
        req = 1'b1;
        do @(negedge clk); while (!(puf_ren === 1'b1 && puf_addr == 4'd5));
        #3 rst_n = 1'b0;
        #1;
        check(puf_pwr === 1'b0 && puf_ren === 1'b0 && busy === 1'b0 && ready === 1'b0 &&
              id_valid === 1'b0 && done === 1'b0, "outputs after reset during a read");
        repeat (3) @(posedge clk);
        #7 rst_n = 1'b1;
        release_edge = edges;
        words_before = macro.words_read;
        do @(negedge clk); while (busy !== 1'b1);
        req = 1'b0;
        check(done_pulses == pulses_before, "done after a reset during a read");
        wait_done("after reset", seen);
        if (seen)
            check_result("after reset", macro.pattern, 1'b0, words_before);

        // WAKE never rises, then a request that recovers
        request("no wake", pattern_with_ones(128, 32'd11), WAKE_DELAY, 1'b1, 1'b1);
        request("after timeout", pattern_with_ones(127, 32'd12), WAKE_DELAY, 1'b0, 1'b0);

        // WAKE at the last cycle the timeout allows, and one cycle later
        request("late wake", pattern_with_ones(129, 32'd13), (TIMEOUT_CYCLES - 2.5) * PERIOD, 1'b0, 1'b0);
        request("too late wake", pattern_with_ones(129, 32'd14), (TIMEOUT_CYCLES - 1.5) * PERIOD, 1'b0, 1'b1);

        // Totals
        repeat (30) @(negedge clk);
        check(macro.errors == 0, $sformatf("%0d macro protocol errors", macro.errors));
        check(off_checks == 11, $sformatf("%0d power-ups", off_checks));
        check(done_pulses == 10, $sformatf("%0d done pulses", done_pulses));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #1ms;
        failures++;
        $display("FAIL: bench did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
