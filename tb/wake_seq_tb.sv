// ==============================================================================
// wake_seq_tb.sv  self-checking testbench of the wake-up sequencer
// ==============================================================================

`timescale 1ns/1ps

module wake_seq_tb;

    // ---------------------------------------------------------------------------
    // Expected sequence
    // ---------------------------------------------------------------------------

    // Rising clock edges from enable, the synchronizer's two included
    localparam int  SYNC_CYCLES    = 2;
    localparam int  CORE_STAGE     = 2;
    localparam int  READY_STAGE    = 5;
    localparam int  ACQUIRE_CYCLES = 1;
    localparam int  CORE_EDGE      = SYNC_CYCLES + CORE_STAGE;
    localparam int  ACQUIRE_END    = CORE_EDGE + ACQUIRE_CYCLES;
    localparam int  READY_EDGE     = SYNC_CYCLES + READY_STAGE;

    localparam real PERIOD         = 25.0;
    localparam real CORE_MIN       = 75.0;
    localparam real CORE_MAX       = 100.0;
    localparam real ACQUIRE_MIN    = 100.0;
    localparam real ACQUIRE_MAX    = 125.0;
    localparam real READY_MIN      = 150.0;
    localparam real READY_MAX      = 175.0;
    localparam real WAKE_LIMIT     = 200.0;

    // Outputs are read 1 ps after each input event, and no two events of the
    // bench come closer than 0.1 ns, so a read never races an edge.
    localparam real SETTLE         = 0.001;
    localparam real HOLD           = 300.0;
    localparam real WATCHDOG       = 100000.0;

    // ---------------------------------------------------------------------------
    // Device under test
    // ---------------------------------------------------------------------------

    logic       clk;
    logic       enable;
    logic [3:0] code;
    logic       bias_en;
    logic       bias_off;
    logic       core_en;
    logic       acquire;
    logic       ready;
    logic [3:0] tune;

    wake_seq dut (
        .clk      (clk),
        .enable   (enable),
        .code     (code),
        .bias_en  (bias_en),
        .bias_off (bias_off),
        .core_en  (core_en),
        .acquire  (acquire),
        .ready    (ready),
        .tune     (tune)
    );

    // ---------------------------------------------------------------------------
    // Clock, stopped at its current level while clock_on is low
    // ---------------------------------------------------------------------------

    bit clock_on = 1'b1;

    initial begin
        clk = 1'b0;
        forever begin
            #(PERIOD / 2);
            if (clock_on)
                clk = ~clk;
        end
    end

    // ---------------------------------------------------------------------------
    // Check bookkeeping
    // ---------------------------------------------------------------------------

    int checks;
    int failures;
    bit finished;

    task automatic check(input bit ok, input string reason);
        checks++;
        if (!ok) begin
            failures++;
            $display("fail at %0.3f ns: %s", $realtime, reason);
        end
    endtask

    function automatic string outputs_text();
        return $sformatf("bias_en %b bias_off %b core_en %b acquire %b ready %b tune %0d",
                         bias_en, bias_off, core_en, acquire, ready, tune);
    endfunction

    function automatic logic [8:0] outputs_now();
        return {bias_en, bias_off, core_en, acquire, ready, tune};
    endfunction

    // ---------------------------------------------------------------------------
    // Reference model, compared after every input event
    // ---------------------------------------------------------------------------

    int model_edges;
    bit compare_on;

    always @(posedge clk)
        if (enable === 1'b1 && model_edges < 1000)
            model_edges++;

    always @(negedge enable)
        model_edges = 0;

    function automatic logic [8:0] model_outputs();
        logic up, core, acq, rdy;
        up   = enable === 1'b1;
        core = up && model_edges >= CORE_EDGE;
        acq  = up && model_edges >= CORE_EDGE && model_edges < ACQUIRE_END;
        rdy  = up && model_edges >= READY_EDGE;
        return {up, ~up, core, acq, rdy, acq ? 4'd15 : code};
    endfunction

    function automatic string difference(input logic [8:0] actual, input logic [8:0] model);
        string names[5] = '{"bias_en", "bias_off", "core_en", "acquire", "ready"};
        string text = "";
        for (int i = 0; i < 5; i++)
            if (actual[8-i] !== model[8-i])
                text = {text, $sformatf(" %s %b (model %b)", names[i], actual[8-i], model[8-i])};
        if (actual[3:0] !== model[3:0])
            text = {text, $sformatf(" tune %0d (model %0d)", actual[3:0], model[3:0])};
        return text;
    endfunction

    always @(clk or enable or code) begin
        #(SETTLE);
        if (compare_on)
            check(outputs_now() === model_outputs(),
                  $sformatf("model mismatch %0d edges after enable:%s", model_edges,
                            difference(outputs_now(), model_outputs())));
    end

    // ---------------------------------------------------------------------------
    // Wake-up records, restarted by the first enable rise after a power-down
    // ---------------------------------------------------------------------------

    int      edges;
    realtime start_time;
    bit      restart_armed = 1'b1;
    int      output_events;
    int      bias_off_rises;

    int      core_rises,  core_edge;
    realtime core_time;
    int      acquire_rises, acquire_edge;
    realtime acquire_time;
    int      acquire_falls, acquire_fall_edge;
    realtime acquire_fall_time;
    int      ready_rises, ready_edge;
    realtime ready_time;
    logic [3:0] acquire_tune, after_tune;

    always @(posedge clk)
        edges++;

    always @(posedge bias_off) begin
        bias_off_rises++;
        restart_armed = 1'b1;
    end

    always @(posedge enable)
        if (restart_armed) begin
            restart_armed = 1'b0;
            start_time    = $realtime;
            edges         = 0;
            core_rises    = 0;
            acquire_rises = 0;
            acquire_falls = 0;
            ready_rises   = 0;
            acquire_tune  = 'x;
            after_tune    = 'x;
        end

    always @(bias_en or bias_off or core_en or acquire or ready or tune)
        output_events++;

    always @(posedge core_en) begin
        if (core_rises == 0) begin
            core_time = $realtime - start_time;
            core_edge = edges;
        end
        core_rises++;
    end

    always @(posedge acquire) begin
        if (acquire_rises == 0) begin
            acquire_time = $realtime - start_time;
            acquire_edge = edges;
        end
        acquire_rises++;
        #(SETTLE);
        acquire_tune = tune;
    end

    // The fall that a power-down forces is not part of the wake-up
    always @(negedge acquire)
        if (enable === 1'b1) begin
            if (acquire_falls == 0) begin
                acquire_fall_time = $realtime - start_time;
                acquire_fall_edge = edges;
            end
            acquire_falls++;
            #(SETTLE);
            after_tune = tune;
        end

    always @(posedge ready) begin
        if (ready_rises == 0) begin
            ready_time = $realtime - start_time;
            ready_edge = edges;
        end
        ready_rises++;
    end

    // ---------------------------------------------------------------------------
    // Stimulus tasks
    // ---------------------------------------------------------------------------

    task automatic after_edge(input real offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic check_down(input string label);
        check(bias_en === 1'b0 && bias_off === 1'b1 && core_en === 1'b0 && acquire === 1'b0
              && ready === 1'b0 && tune === code,
              $sformatf("%s: %s, not at power-down (tune must equal code %0d)",
                        label, outputs_text(), code));
    endtask

    task automatic check_running(input string label);
        check(bias_en === 1'b1 && bias_off === 1'b0 && core_en === 1'b1 && acquire === 1'b0
              && ready === 1'b1 && tune === code,
              $sformatf("%s: %s, not running with tune equal to code %0d",
                        label, outputs_text(), code));
    endtask

    // enable rises phase ns after a rising edge
    task automatic start_wakeup(input real phase, input string label);
        after_edge(phase);
        enable = 1'b1;
        #(SETTLE);
        check(bias_en === 1'b1 && bias_off === 1'b0,
              $sformatf("%s: bias_en %b bias_off %b at once after enable", label, bias_en, bias_off));
        check(core_en === 1'b0 && acquire === 1'b0 && ready === 1'b0,
              $sformatf("%s: %s at once after enable", label, outputs_text()));
    endtask

    task automatic check_event(input string label, input string name, input int rises,
                               input int count, input int expected_count, input realtime at,
                               input real low, input real high, input bit timed);
        check(rises == 1, $sformatf("%s: %s seen %0d times in the wake-up, expected once",
                                    label, name, rises));
        if (rises == 0)
            return;
        check(count == expected_count,
              $sformatf("%s: %s at clock edge %0d after enable, expected %0d",
                        label, name, count, expected_count));
        if (timed)
            check(at >= low && at <= high,
                  $sformatf("%s: %s %0.2f ns after enable, window %0.0f to %0.0f ns",
                            label, name, at, low, high));
    endtask

    // Waits out the wake-up in clock edges, so it also serves with a stopped clock
    task automatic finish_wakeup(input string label, input bit timed);
        wait (edges > READY_EDGE);
        #(PERIOD / 2 + 0.3);

        check_event(label, "core_en rise", core_rises, core_edge, CORE_EDGE, core_time,
                    CORE_MIN, CORE_MAX, timed);
        check_event(label, "acquire rise", acquire_rises, acquire_edge, CORE_EDGE, acquire_time,
                    CORE_MIN, CORE_MAX, timed);
        check_event(label, "acquire fall", acquire_falls, acquire_fall_edge, ACQUIRE_END,
                    acquire_fall_time, ACQUIRE_MIN, ACQUIRE_MAX, timed);
        check_event(label, "ready rise", ready_rises, ready_edge, READY_EDGE, ready_time,
                    READY_MIN, READY_MAX, timed);
        if (timed && ready_rises > 0)
            check(ready_time <= WAKE_LIMIT,
                  $sformatf("%s: ready %0.2f ns after enable, limit %0.0f ns",
                            label, ready_time, WAKE_LIMIT));
        check(acquire_tune === 4'd15,
              $sformatf("%s: tune %0d during acquisition, expected 15", label, acquire_tune));
        check(after_tune === code,
              $sformatf("%s: tune %0d after acquisition, expected code %0d", label, after_tune, code));
        check_running({label, ", after the wake-up"});
    endtask

    task automatic power_down(input string label);
        after_edge(10.0);
        enable = 1'b0;
        #(SETTLE);
        check_down(label);
        repeat (2)
            @(posedge clk);
        #(3.0);
    endtask

    task automatic wakeup(input real phase, input string label, input bit timed = 1'b1);
        start_wakeup(phase, label);
        finish_wakeup(label, timed);
    endtask

    // enable low for width ns, phase ns after a rising edge
    task automatic glitch(input real phase, input real width, input string label);
        int  events_before;
        bit  running;
        bit  reset;
        logic [8:0] previous;

        after_edge(phase);
        previous      = outputs_now();
        events_before = output_events;
        running       = ready === 1'b1;
        enable = 1'b0;
        #(SETTLE);
        reset = bias_off === 1'b1;
        if (reset)
            check_down({label, ", during the pulse"});
        #(width - SETTLE);
        enable = 1'b1;

        if (reset) begin
            #(SETTLE);
            check(bias_en === 1'b1 && ready === 1'b0 && core_en === 1'b0,
                  $sformatf("%s: %s at the end of the pulse", label, outputs_text()));
            finish_wakeup({label, ", new wake-up"}, 1'b1);
        end else if (running) begin
            repeat (READY_EDGE + 1)
                @(posedge clk);
            #(3.0);
            check(output_events == events_before && outputs_now() === previous,
                  $sformatf("%s: outputs moved with no power-down, %s", label, outputs_text()));
        end else
            finish_wakeup({label, ", wake-up continued"}, 1'b1);
    endtask

    // ---------------------------------------------------------------------------
    // Tests
    // ---------------------------------------------------------------------------

    // Icarus takes no unpacked array parameters, so these are variables
    real WAKE_PHASES[2]    = '{24.0, 1.0};
    real FALL_PHASES[2]    = '{13.0, 1.0};
    real GLITCH_PHASES[4]  = '{0.7, 3.3, 11.9, 23.6};
    real GLITCH_WIDTHS[11] = '{0.1, 0.3, 1.0, 2.2, 6.0, 13.3, 24.0, 26.6, 41.0, 63.3, 110.0};

    initial begin
        #(WATCHDOG);
        check(1'b0, "watchdog, the bench did not reach its end");
        $finish;
    end

    initial begin
        string label;
        int    events_before;
        int    edges_before;

        enable = 1'b0;
        code   = 4'd5;

        // Power-down, every code
        repeat (2)
            @(posedge clk);
        #(3.0);
        compare_on = 1'b1;
        for (int value = 0; value < 16; value++) begin
            code = value;
            #(SETTLE);
            check_down($sformatf("power-down, code %0d", value));
            #(2.0);
        end

        // Wake-up at both enable phases
        foreach (WAKE_PHASES[i]) begin
            code  = 4'd10 - i * 5;
            label = $sformatf("wake-up, enable %0.0f ns after an edge", WAKE_PHASES[i]);
            wakeup(WAKE_PHASES[i], label);
            repeat (4)
                @(posedge clk);
            #(3.0);
            check_running({label, ", four cycles on"});
            power_down({label, ", enable low"});
        end

        // Enable low at every state of the wake-up, and a full wake-up after it
        code = 4'd6;
        for (int state = 0; state <= READY_EDGE + 2; state++) begin
            foreach (FALL_PHASES[i]) begin
                label = state ? $sformatf("enable low %0.0f ns after edge %0d", FALL_PHASES[i], state)
                              : $sformatf("enable low before the first edge, pass %0d", i + 1);
                start_wakeup(24.0, label);
                if (state == 0)
                    #(0.5);
                else begin
                    wait (edges >= state);
                    #(FALL_PHASES[i]);
                end
                edges_before = edges;
                enable = 1'b0;
                #(SETTLE);
                check(edges == edges_before, {label, ": a clock edge came before the check"});
                check_down(label);
                repeat (2)
                    @(posedge clk);
                #(3.0);
                check_down({label, ", two cycles on"});
                wakeup(WAKE_PHASES[i], {label, ", next wake-up"});
                power_down({label, ", enable low again"});
            end
        end

        // Glitches while running
        code = 4'd3;
        wakeup(24.0, "before the glitches");
        foreach (GLITCH_PHASES[p])
            foreach (GLITCH_WIDTHS[w])
                glitch(GLITCH_PHASES[p], GLITCH_WIDTHS[w],
                       $sformatf("glitch of %0.1f ns at %0.1f ns after an edge, running",
                                 GLITCH_WIDTHS[w], GLITCH_PHASES[p]));
        power_down("after the glitches");

        // Glitches during the wake-up
        code = 4'd12;
        for (int state = 1; state <= READY_EDGE - 1; state += 2)
            foreach (GLITCH_PHASES[p])
                foreach (GLITCH_WIDTHS[w]) begin
                    if (w % 3 != 0)
                        continue;
                    label = $sformatf("glitch of %0.1f ns at %0.1f ns after edge %0d of the wake-up",
                                      GLITCH_WIDTHS[w], GLITCH_PHASES[p], state);
                    start_wakeup(24.0, label);
                    wait (edges >= state - 1);
                    glitch(GLITCH_PHASES[p], GLITCH_WIDTHS[w], label);
                    power_down({label, ", enable low"});
                end

        // Clock stopped mid-sequence, low and high, then restarted or powered down
        code = 4'd9;
        for (int state = 1; state <= READY_EDGE; state++)
            for (int pass = 0; pass < 2; pass++) begin
                label = $sformatf("clock stopped %0s after edge %0d%0s", state % 2 ? "low" : "high",
                                  state, pass ? ", enable low" : "");
                start_wakeup(24.0, label);
                wait (edges >= state);
                if (state % 2)
                    @(negedge clk);
                #(1.0);
                clock_on      = 1'b0;
                events_before = output_events;
                #(HOLD);
                check(output_events == events_before && edges == state,
                      $sformatf("%s: outputs moved with the clock stopped, %s", label,
                                outputs_text()));
                if (pass) begin
                    enable = 1'b0;
                    #(SETTLE);
                    check_down({label, ", with the clock stopped"});
                    #(5.0);
                    enable = 1'b1;
                    #(SETTLE);
                    check(bias_en === 1'b1 && core_en === 1'b0 && ready === 1'b0 && edges == 0,
                          $sformatf("%s: %s after enable with the clock stopped", label,
                                    outputs_text()));
                end
                clock_on = 1'b1;
                finish_wakeup({label, pass ? ", new wake-up" : ", restarted"}, 1'b0);
                power_down({label, ", enable low at the end"});
            end

        // Clock stopped while running, then enable low and a wake-up with it stopped
        foreach (WAKE_PHASES[i]) begin
            label = $sformatf("clock stopped %0s while running", i ? "high" : "low");
            code  = 4'd4;
            wakeup(24.0, label);
            if (i)
                @(posedge clk);
            else
                @(negedge clk);
            #(1.0);
            clock_on      = 1'b0;
            events_before = output_events;
            #(HOLD);
            check(output_events == events_before,
                  $sformatf("%s: outputs moved with the clock stopped, %s", label, outputs_text()));
            code = 4'd11;
            #(SETTLE);
            check_running({label, ", code changed"});
            #(5.0);
            enable = 1'b0;
            #(SETTLE);
            check_down({label, ", enable low"});
            #(HOLD);
            check_down({label, ", enable low, held"});
            enable = 1'b1;
            #(SETTLE);
            events_before = output_events;
            check(bias_en === 1'b1 && bias_off === 1'b0 && core_en === 1'b0 && ready === 1'b0,
                  $sformatf("%s: %s after enable with the clock stopped", label, outputs_text()));
            #(HOLD);
            check(output_events == events_before && edges == 0,
                  $sformatf("%s: outputs moved before the clock restarted, %s",
                            label, outputs_text()));
            clock_on = 1'b1;
            finish_wakeup({label, ", restarted"}, 1'b0);
            power_down({label, ", restarted, enable low"});
        end

        // Clock stopped through a power-down
        clock_on = 1'b0;
        #(HOLD);
        check_down("clock stopped in power-down");
        clock_on = 1'b1;
        wakeup(24.0, "clock restarted before enable");

        // Code pins while running
        for (int value = 0; value < 16; value++) begin
            after_edge(value % 2 ? 1.0 : 13.0);
            code = value;
            #(SETTLE);
            check(tune === code, $sformatf("running, code %0d: tune %0d", value, tune));
        end
        power_down("after the code sweep");

        // Code pins during acquisition
        foreach (WAKE_PHASES[i]) begin
            label = $sformatf("code changed during acquisition, phase %0.0f ns", WAKE_PHASES[i]);
            code  = 4'd7;
            start_wakeup(WAKE_PHASES[i], label);
            @(posedge acquire);
            #(0.5);
            for (int value = 15; value >= 0; value--) begin
                code = value;
                #(SETTLE);
                check(tune === 4'd15,
                      $sformatf("%s: tune %0d with code %0d", label, tune, value));
                #(1.4 - SETTLE);
            end
            finish_wakeup(label, 1'b1);
            check(tune === 4'd0, $sformatf("%s: tune %0d after acquisition, code 0", label, tune));
            power_down({label, ", enable low"});
        end

        finished = 1'b1;
        $finish;
    end

    // Only this block prints the count, so a run that stops early fails
    final begin
        if (!finished) begin
            failures++;
            $display("fail at %0.3f ns: the bench ended before its last test", $realtime);
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
    end

endmodule
