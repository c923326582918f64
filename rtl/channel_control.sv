// channel_control: enable latch, RESET interlock, reset sequence, FLAG delay

`timescale 1ns/1ps

module channel_control (
    input  logic hit,
    input  logic reset,
    input  logic peak,
    input  logic strobe,
    output logic enable,
    output logic hold_on,
    output logic flag,
    output logic clamp,
    output logic csa_reset,
    output logic reset_sequence,
    output logic blank
);

    localparam int SWITCH_PHASES = 4;
    localparam int SEQUENCE_PHASES = 12;
    localparam int BLANK_PHASES = 5;
    localparam int FLAG_STROBES = 5;

    logic                    request;
    logic                    start;
    logic                    count_clear;
    logic [3:0]              count;
    logic                    switch_open;
    logic                    done;
    logic                    blank_clear;
    logic [2:0]              blank_count;
    logic                    flag_clear;
    logic [FLAG_STROBES-1:0] flag_count;
    logic                    sequence_on;
    logic                    blank_on;
    logic                    flag_on;
    logic                    sequence_strobe;
    logic                    blank_strobe;
    logic                    flag_strobe;

    // accept RESET edges only while HIT is low
    // done clears request, and request low clears the count and done in turn, so the clear lasts
    // until request has fallen. Yosys reports this self-timed end of the sequence as logic loops.
    always_ff @(posedge reset or posedge done)
        if (done)
            request <= 1'b0;
        else if (!hit)
            request <= 1'b1;

    // mark the accepted edge until the next STROBE
    // STROBE clears the mark asynchronously, and the count below takes its first step one
    // STROBE later, so the sequence starts from zero whatever state the count powered up in.
    always_ff @(posedge reset or posedge strobe)
        if (strobe)
            start <= 1'b0;
        else if (!hit)
            start <= 1'b1;

    // pass STROBE to each count only while the count can move or holds anything but its rest
    // Each enable is taken by a latch that is open while STROBE is low and closed while it is
    // high, so a passed STROBE is never cut short and no edge rises inside a STROBE. A count that
    // sits cleared or full takes no clock, which saves the flops' clock power on every phase. A
    // state left under a steady clear still gets the next STROBE and is cleared as before. The
    // sequence count gets no STROBE while the accepted edge is marked: the gated edge lags the
    // STROBE that clears the mark, and would otherwise step the count one phase early.
    always_latch
        if (!strobe) begin
            sequence_on = (request && !start) || count != '0 || switch_open || done;
            blank_on    = blank_count != BLANK_PHASES[2:0];
            flag_on     = peak || flag_count != '0;
        end

    assign sequence_strobe = strobe && sequence_on;
    assign blank_strobe    = strobe && blank_on;
    assign flag_strobe     = strobe && flag_on;

    // count the sequence on STROBE from the accepted edge
    assign count_clear = start || !request;

    always_ff @(posedge sequence_strobe or posedge count_clear)
        if (count_clear)
            count <= '0;
        else if (count != SEQUENCE_PHASES[3:0])
            count <= count + 4'd1;

    // register the decoded counts
    // Several count bits change on one STROBE, so a decode of the count itself can glitch.
    always_ff @(posedge sequence_strobe or posedge count_clear)
        if (count_clear) begin
            switch_open <= 1'b0;
            done        <= 1'b0;
        end else begin
            if (count == SWITCH_PHASES[3:0] - 4'd1)
                switch_open <= 1'b1;
            if (count == SEQUENCE_PHASES[3:0] - 4'd1)
                done <= 1'b1;
        end

    // set on HIT, cleared by the sequence
    always_ff @(posedge hit or posedge request)
        if (request)
            enable <= 1'b0;
        else
            enable <= 1'b1;

    // ignore the decisions of the first five phases
    // The first two read a cell written before the event, and the third the cell written in the
    // first phase after the wake, while the transconductor's mirror is still settling. The hold
    // buffer zeroes its offset while BLANK is high, and its wake needs the fourth and fifth.
    assign blank_clear = !enable || request;

    always_ff @(posedge blank_strobe or posedge blank_clear)
        if (blank_clear)
            blank_count <= '0;
        else if (blank_count != BLANK_PHASES[2:0])
            blank_count <= blank_count + 3'd1;

    // raise FLAG on the fifth STROBE after PEAK
    // The count is a thermometer, so that one bit moves on each STROBE and FLAG cannot glitch.
    assign flag_clear = !peak || !enable || request;

    always_ff @(posedge flag_strobe or posedge flag_clear)
        if (flag_clear)
            flag_count <= '0;
        else
            flag_count <= {flag_count[FLAG_STROBES-2:0], 1'b1};

    assign blank          = (blank_count != BLANK_PHASES[2:0]);
    assign hold_on        = enable;
    assign reset_sequence = request;
    assign flag           = flag_count[FLAG_STROBES-1] && enable && !request;
    assign clamp          = (peak && enable) || request;
    assign csa_reset      = request && !switch_open;

endmodule
