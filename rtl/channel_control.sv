// channel_control: enable latch, RESET interlock, reset sequence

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
    localparam int BLANK_PHASES = 4;

    logic       request;
    logic       start;
    logic       done;
    logic       count_clear;
    logic [3:0] count;
    logic [2:0] blank_count;

    // accept RESET edges only while HIT is low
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

    // count the sequence on STROBE from the accepted edge
    assign count_clear = start || !request;

    always_ff @(posedge strobe or posedge count_clear)
        if (count_clear)
            count <= '0;
        else if (count != SEQUENCE_PHASES[3:0])
            count <= count + 4'd1;

    assign done = request && (count == SEQUENCE_PHASES[3:0]);

    // set on HIT, cleared by the sequence
    always_ff @(posedge hit or posedge request)
        if (request)
            enable <= 1'b0;
        else
            enable <= 1'b1;

    // ignore the decisions of the first four phases
    // The first two read a cell written before the event, and the third the cell written in the
    // first phase after the wake, while the transconductor's mirror is still settling.
    always_ff @(posedge strobe or negedge enable)
        if (!enable)
            blank_count <= '0;
        else if (blank_count != BLANK_PHASES[2:0])
            blank_count <= blank_count + 3'd1;

    assign blank          = (blank_count != BLANK_PHASES[2:0]);
    assign hold_on        = enable;
    assign reset_sequence = request;
    assign flag           = peak && enable && !request;
    assign clamp          = flag || request;
    assign csa_reset      = request && (count < SWITCH_PHASES[3:0]);

endmodule
