// channel_control reset test from a given start state
`timescale 1ns/1ps

module reset_tb;
    logic hit = 1'b0, reset = 1'b0, peak = 1'b0, strobe = 1'b0;
    logic enable, hold_on, flag, clamp, csa_reset, reset_sequence, blank;
    int failures = 0;
    int checks = 0;
    string start;
    int held;

    channel_control dut (.*);

    // run the phase clock the whole time
    always #10 strobe = !strobe;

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
        end else if (start == "ones") begin
            dut.request = 1'b1; dut.start = 1'b1; dut.count = '1; dut.enable = 1'b1; dut.blank_count = '1;
        end else if (start != "unknown") begin
            $fatal(1, "unknown start state %s", start);
        end

        // issue the first RESET with HIT low
        // Held high, it must not stretch the sequence, which counts from the accepted edge.
        #20 reset = 1'b1;
        if (!held)
            #3 reset = 1'b0;
        repeat (400) begin
            #1 expect_known("after the first RESET");
        end
        expect_value("sequence ended", reset_sequence, 1'b0);
        expect_value("reset still as driven", reset, held ? 1'b1 : 1'b0);
        reset = 1'b0;
        expect_value("enable cleared", enable, 1'b0);
        expect_value("flag low", flag, 1'b0);
        expect_value("clamp released", clamp, 1'b0);
        expect_value("csa reset open", csa_reset, 1'b0);
        expect_value("blank while idle", blank, 1'b1);

        // take an event and freeze a peak
        hit = 1'b1;
        #2 expect_value("enable set by hit", enable, 1'b1);
        expect_value("hold on set by hit", hold_on, 1'b1);
        repeat (4) @(posedge strobe);
        #2 expect_value("blank ended", blank, 1'b0);
        peak = 1'b1;
        #1 expect_value("flag with peak", flag, 1'b1);
        expect_value("clamp with flag", clamp, 1'b1);

        // ignore a RESET edge while HIT is high
        reset = 1'b1;
        #5 reset = 1'b0;
        #1 expect_value("reset ignored while hit", flag, 1'b1);
        hit = 1'b0;
        repeat (100) begin
            #1 expect_known("holding");
        end
        expect_value("flag kept", flag, 1'b1);

        // accept the next RESET and clear
        reset = 1'b1;
        #2 expect_value("sequence on accepted reset", reset_sequence, 1'b1);
        expect_value("flag cleared", flag, 1'b0);
        expect_value("enable cleared by sequence", enable, 1'b0);
        peak = 1'b0;
        #3 reset = 1'b0;
        @(posedge strobe);
        #1 expect_value("csa reset closed", csa_reset, 1'b1);
        repeat (14) @(posedge strobe);
        #1 expect_value("sequence done", reset_sequence, 1'b0);
        expect_value("clamp done", clamp, 1'b0);

        $display("control reset test: %0d checks, %0d failures", checks, failures);
        if (failures != 0)
            $fatal(1, "control reset test failed");
        $finish;
    end
endmodule
