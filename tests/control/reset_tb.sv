// channel_control reset test from a given start state
`timescale 1ns/1ps

module reset_tb;
    logic hit = 1'b0, reset = 1'b0, peak = 1'b0, strobe = 1'b0;
    logic enable, hold_on, flag, clamp, csa_reset, reset_sequence, blank;
    int failures = 0;
    int checks = 0;
    bit watching = 0;
    string start;
    int held;

    channel_control dut (.*);

    // run the phase clock the whole time
    always #10 strobe = !strobe;

    // clear PEAK while ENABLE is low, as the comparator's latch does
    always @(enable)
        if (enable !== 1'b1)
            peak = 1'b0;

    task automatic expect_known(string when);
        checks++;
        if ((^{enable, hold_on, flag, clamp, csa_reset, reset_sequence, blank}) === 1'bx) begin
            failures++;
            $display("FAIL %s: unknown output at %0t ns: enable=%b hold_on=%b flag=%b clamp=%b csa_reset=%b sequence=%b blank=%b",
                     when, $time, enable, hold_on, flag, clamp, csa_reset, reset_sequence, blank);
        end
    endtask

    task automatic expect_value(string what, logic seen, logic wanted);
        checks++;
        if (seen !== wanted) begin
            failures++;
            $display("FAIL %s at %0t ns: %b, expected %b", what, $time, seen, wanted);
        end
    endtask

    // watch every output from the first RESET on
    // FLAG must never be high while HOLD_ON is low.
    always #0.5
        if (watching) begin
            expect_known("after the first RESET");
            if (flag === 1'b1 && hold_on !== 1'b1) begin
                failures++;
                $display("FAIL FLAG high while HOLD_ON is low at %0t ns", $time);
            end
        end

    // count STROBEs until FLAG, failing on an early or missing FLAG
    task automatic expect_flag_after(string what, int strobes);
        for (int k = 1; k <= strobes + 1; k++) begin
            @(posedge strobe);
            #2;
            if (k < strobes)
                expect_value({what, ": FLAG low before its STROBE"}, flag, 1'b0);
            else if (k == strobes)
                expect_value({what, ": FLAG on its STROBE"}, flag, 1'b1);
            else
                expect_value({what, ": FLAG kept"}, flag, 1'b1);
        end
    endtask

    // take an event and freeze a peak, HIT still high
    task automatic catch_event(string what);
        hit = 1'b1;
        #2 expect_value({what, ": enable set by hit"}, enable, 1'b1);
        expect_value({what, ": hold on set by hit"}, hold_on, 1'b1);
        for (int k = 1; k <= 5; k++) begin
            @(posedge strobe);
            #2 expect_value({what, ": blank for the first five STROBEs"}, blank, k < 5 ? 1'b1 : 1'b0);
        end
        @(negedge strobe);
        #3 peak = 1'b1;
        #1 expect_value({what, ": flag waits after peak"}, flag, 1'b0);
        expect_value({what, ": clamp with peak"}, clamp, 1'b1);
    endtask

    // wait for the end of the sequence and check what it leaves
    task automatic expect_sequence_end(string what);
        @(negedge reset_sequence);
        #1 expect_value({what, ": enable cleared"}, enable, 1'b0);
        expect_value({what, ": flag low"}, flag, 1'b0);
        expect_value({what, ": clamp released"}, clamp, 1'b0);
        expect_value({what, ": csa reset open"}, csa_reset, 1'b0);
        expect_value({what, ": blank while idle"}, blank, 1'b1);
    endtask

    initial begin
        if (!$value$plusargs("start=%s", start))
            start = "unknown";
        if (!$value$plusargs("held=%d", held))
            held = 0;
        $display("control reset test: start state %s, first RESET %s", start, held ? "held high" : "3 ns");

        // force the start state
        #1;
        if (start == "zeros") begin
            dut.request = 1'b0; dut.start = 1'b0; dut.count = '0; dut.enable = 1'b0; dut.blank_count = '0;
            dut.switch_open = 1'b0; dut.done = 1'b0; dut.flag_count = '0;
        end else if (start == "ones") begin
            dut.request = 1'b1; dut.start = 1'b1; dut.count = '1; dut.enable = 1'b1; dut.blank_count = '1;
            dut.switch_open = 1'b1; dut.done = 1'b1; dut.flag_count = '1;
        end else if (start != "unknown") begin
            $fatal(1, "unknown start state %s", start);
        end

        // issue the first RESET with HIT low
        // Held high, it must not stretch the sequence, which counts from the accepted edge.
        #20 reset = 1'b1;
        #1 watching = 1;
        if (!held)
            #2 reset = 1'b0;
        #400;
        expect_value("sequence ended", reset_sequence, 1'b0);
        expect_value("reset still as driven", reset, held ? 1'b1 : 1'b0);
        reset = 1'b0;
        expect_value("enable cleared", enable, 1'b0);
        expect_value("flag low", flag, 1'b0);
        expect_value("clamp released", clamp, 1'b0);
        expect_value("csa reset open", csa_reset, 1'b0);
        expect_value("blank while idle", blank, 1'b1);

        // take an event, FLAG five STROBEs after PEAK
        catch_event("first event");
        expect_flag_after("first event", 5);

        // ignore a RESET edge while HIT is high
        reset = 1'b1;
        #5 reset = 1'b0;
        #1 expect_value("reset ignored while hit", flag, 1'b1);
        hit = 1'b0;
        #100 expect_value("flag kept", flag, 1'b1);

        // accept the next RESET and clear
        reset = 1'b1;
        #2 expect_value("sequence on accepted reset", reset_sequence, 1'b1);
        expect_value("flag cleared", flag, 1'b0);
        expect_value("enable cleared by sequence", enable, 1'b0);
        expect_value("peak cleared with enable", peak, 1'b0);
        #3 reset = 1'b0;
        @(posedge strobe);
        #1 expect_value("csa reset closed", csa_reset, 1'b1);
        repeat (14) @(posedge strobe);
        #1 expect_value("sequence done", reset_sequence, 1'b0);
        expect_value("clamp done", clamp, 1'b0);

        // accept a RESET one STROBE after PEAK, before FLAG
        catch_event("reset after peak");
        hit = 1'b0;
        @(posedge strobe);
        #2 expect_value("reset after peak: flag low after one STROBE", flag, 1'b0);
        reset = 1'b1;
        #2 expect_value("reset after peak: sequence started", reset_sequence, 1'b1);
        expect_value("reset after peak: hold on cleared", hold_on, 1'b0);
        #3 reset = 1'b0;
        fork
            begin
                repeat (20) begin
                    @(posedge strobe);
                    #2 expect_value("reset after peak: no flag in the sequence", flag, 1'b0);
                end
            end
            expect_sequence_end("reset after peak");
        join_any
        disable fork;

        // take an event right after the sequence, blanked and flagged like any other
        if (reset_sequence !== 1'b0)
            expect_sequence_end("reset after peak");
        #1;
        catch_event("event after sequence");
        expect_flag_after("event after sequence", 5);
        hit = 1'b0;
        #20 reset = 1'b1;
        #2 expect_value("event after sequence: cleared", flag, 1'b0);
        #3 reset = 1'b0;
        expect_sequence_end("event after sequence");

        watching = 0;
        $display("control reset test: %0d checks, %0d failures", checks, failures);
        if (failures != 0)
            $fatal(1, "control reset test failed");
        $finish;
    end
endmodule
