`timescale 1ns/1ps

// Wake sequencer of the filter. While en is low the filter is held with its
// capacitors shorted and its bias off. After en rises the sequencer precharges
// for 40 clock cycles with the switch clocks already running, lets the filter
// settle for 240 cycles and then raises ready. A low en or rst_n clears every
// flop at once, without a clock edge, and the release goes through a two-flop
// synchroniser, so each wake starts afresh. The bandwidth pin bw is read as a
// wake starts and shows on wide from the end of precharge until power-down, so
// the history's switched parts are joined through every precharge and a change
// of bw acts at the next wake.

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic bw,
    output logic run,
    output logic short,
    output logic pre,
    output logic div_en,
    output logic bias_en,
    output logic ready,
    output logic wide
);

    localparam int PRECHARGE_CYCLES = 40;
    localparam int SETTLE_CYCLES = 240;

    typedef enum logic [1:0] {DOWN, PRECHARGE, SETTLE, READY} state_t;

    state_t state, next;
    logic [8:0] count;
    logic [1:0] wake;
    logic awake, last;
    logic bw_held;

    // Wake synchroniser
    // The radio may stop clk as it lowers en, so en and rst_n clear the
    // synchroniser without a clock, and its output clears the rest.
    wire clear_n = rst_n & en;

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n)
            wake <= 2'b00;
        else
            wake <= {wake[0], 1'b1};

    assign awake = wake[1];

    // Next state
    always_comb
        case (state)
            PRECHARGE: last = count == PRECHARGE_CYCLES - 1;
            SETTLE:    last = count == SETTLE_CYCLES - 1;
            default:   last = 1'b0;
        endcase

    always_comb begin
        next = state;
        case (state)
            DOWN:      if (awake) next = PRECHARGE;
            PRECHARGE: if (last) next = SETTLE;
            SETTLE:    if (last) next = READY;
            default:   ;
        endcase
    end

    // State and cycle count
    always_ff @(posedge clk or negedge awake)
        if (!awake) begin
            state <= DOWN;
            count <= '0;
        end else begin
            state <= next;
            if (next != state)
                count <= '0;
            else if (state != READY)
                count <= count + 1'b1;
        end

    // Bandwidth
    // bw is taken on every edge of DOWN, the last one being the edge that starts
    // the wake, and is not used before precharge ends, so a bw that changes at
    // that edge has the 40 precharge cycles to resolve.
    always_ff @(posedge clk or negedge awake)
        if (!awake)
            bw_held <= 1'b0;
        else if (state == DOWN)
            bw_held <= bw;

    // Output registers
    // They are loaded from the next state, so each changes on the same edge
    // as the state and never glitches on the way to the switches. The switch
    // clocks run in precharge too, because the rotating capacitors float while
    // they stop and would otherwise carry a stale charge into the history.
    always_ff @(posedge clk or negedge awake)
        if (!awake) begin
            run     <= 1'b0;
            short   <= 1'b1;
            pre     <= 1'b0;
            div_en  <= 1'b0;
            bias_en <= 1'b0;
            wide    <= 1'b0;
        end else begin
            run     <= next != DOWN;
            short   <= next == DOWN || next == PRECHARGE;
            pre     <= next == PRECHARGE;
            div_en  <= next != DOWN;
            bias_en <= next != DOWN;
            wide    <= bw_held && (next == SETTLE || next == READY);
        end

    always_ff @(posedge clk or negedge awake)
        if (!awake)
            ready <= 1'b0;
        else
            ready <= next == READY;

endmodule
