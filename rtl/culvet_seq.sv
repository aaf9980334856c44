`timescale 1ns / 1ps

// Wake-up sequencer of the Culvet reference, on the rail that culvet_seqpwr
// switches from VCCD. Its pd input is that block's SLEEP, which stays high
// while PD is high or the rail is still coming up. After SLEEP falls it waits
// for its own reset synchroniser, then runs the kick, boost and tail phases
// for a fixed number of CLK periods and raises vref_rdy from a flip-flop. The
// lowest TRIM1 codes, where the loop current is least, get a longer boost. A
// dropout of loop_ok or a new trim code sends it back to the kick phase, and
// the trim codes reach the analog only on the edge that starts a kick.
module culvet_seq #(
    parameter int KICK_CYCLES  = 3,
    parameter int BOOST_CYCLES = 8,
    parameter int TAIL_CYCLES  = 1,
    parameter int SLOW_BOOST_CYCLES = 10,
    parameter int SLOW_TRIM1_CODES  = 3
) (
    input  logic       pd,
    input  logic       clk,
    input  logic       loop_ok,
    input  logic [3:0] trim1,
    input  logic [3:0] trim2,
    output logic       vref_rdy,
    output logic       replica_en,
    output logic       boost_en,
    output logic [3:0] trim1_q,
    output logic [3:0] trim2_q
);

    // KICK needs two periods. A pending request is cleared on the first edge
    // in KICK, and only from the second edge on does it mean a new dropout.
    if (KICK_CYCLES < 2 || BOOST_CYCLES < 1 || TAIL_CYCLES < 1
        || SLOW_BOOST_CYCLES < BOOST_CYCLES || SLOW_TRIM1_CODES < 0 || SLOW_TRIM1_CODES > 16) begin : bad_cycles
        $error("culvet_seq needs KICK_CYCLES >= 2, TAIL_CYCLES >= 1, 1 <= BOOST_CYCLES <= SLOW_BOOST_CYCLES, SLOW_TRIM1_CODES 0 to 16");
    end

    localparam logic [3:0] TRIM_DEFAULT = 4'b1000;
    localparam int LONGEST = (KICK_CYCLES > SLOW_BOOST_CYCLES)
        ? ((KICK_CYCLES > TAIL_CYCLES) ? KICK_CYCLES : TAIL_CYCLES)
        : ((SLOW_BOOST_CYCLES > TAIL_CYCLES) ? SLOW_BOOST_CYCLES : TAIL_CYCLES);
    localparam int COUNT_WIDTH = (LONGEST > 2) ? $clog2(LONGEST) : 1;
    localparam logic [COUNT_WIDTH-1:0] KICK_LAST  = COUNT_WIDTH'(KICK_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] BOOST_LAST = COUNT_WIDTH'(BOOST_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] SLOW_BOOST_LAST = COUNT_WIDTH'(SLOW_BOOST_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] TAIL_LAST  = COUNT_WIDTH'(TAIL_CYCLES - 1);
    localparam logic [COUNT_WIDTH-1:0] COUNT_LAST = COUNT_WIDTH'(LONGEST - 1);

    // The restart request reaches the phase flops unsynchronised, so that the
    // restart takes the next edge. KICK is one bit away from BOOST, TAIL and
    // READY, so a dropout that lands on an edge leaves either the old phase or
    // KICK, and the request stays set until KICK is reached.
    typedef enum logic [2:0] {
        KICK  = 3'b000,
        BOOST = 3'b001,
        TAIL  = 3'b010,
        READY = 3'b100,
        IDLE  = 3'b011
    } phase_t;

    // Keep synthesis from recoding the state, which would lose the property above.
    (* fsm_encoding = "none" *) phase_t phase;
    phase_t phase_next;

    logic [1:0]             run_sync;
    logic [1:0]             loop_sync;
    logic [7:0]             trim_sync1, trim_sync2;
    logic [COUNT_WIDTH-1:0] count;
    logic                   restart_request;

    logic running, loop_up, code_steady, code_change, restart, kick_start, phase_done;
    logic loop_down;
    logic [COUNT_WIDTH-1:0] boost_last;

    // Reset release and loop_ok synchronisers
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            run_sync  <= 2'b00;
            loop_sync <= 2'b00;
        end else begin
            run_sync  <= {run_sync[0], 1'b1};
            loop_sync <= {loop_sync[0], loop_ok};
        end
    end

    assign running = run_sync[1];
    assign loop_up = loop_sync[1];

    // Trim synchronisers
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            trim_sync1 <= {TRIM_DEFAULT, TRIM_DEFAULT};
            trim_sync2 <= {TRIM_DEFAULT, TRIM_DEFAULT};
        end else begin
            trim_sync1 <= {trim1, trim2};
            trim_sync2 <= trim_sync1;
        end
    end

    // The code counts as steady when the host pins read the same on two
    // consecutive edges. The first stage enters this compare directly, which
    // is safe because it has a full 30 us period to settle, and it lets the
    // wake-up take the host code on the very edge that starts the first kick.
    assign code_steady = (trim_sync1 == trim_sync2);
    assign code_change = (phase != IDLE) && code_steady
                         && (trim_sync2 != {trim1_q, trim2_q});

    // Restart request
    // Set whenever loop_ok is low, also between edges or with CLK stopped,
    // and held until an edge finds the sequencer in KICK. PD sets it as well,
    // so the flop has a single asynchronous control and resets to pending.
    assign loop_down = pd || !loop_ok;

    always_ff @(posedge clk or posedge loop_down) begin
        if (loop_down)
            restart_request <= 1'b1;
        else if (phase == KICK)
            restart_request <= 1'b0;
    end

    assign restart = restart_request || code_change;

    // Boost length of the loaded code
    assign boost_last = ({1'b0, trim1_q} < 5'(SLOW_TRIM1_CODES)) ? SLOW_BOOST_LAST : BOOST_LAST;

    // Phase sequence
    always_comb begin
        case (phase)
            KICK:    phase_done = (count >= KICK_LAST) && loop_up && !restart_request;
            BOOST:   phase_done = (count >= boost_last);
            TAIL:    phase_done = (count >= TAIL_LAST);
            default: phase_done = 1'b0;
        endcase
    end

    always_comb begin
        phase_next = phase;
        case (phase)
            IDLE:  if (running) phase_next = KICK;
            KICK:  if (!code_change && phase_done) phase_next = BOOST;
            BOOST: if (restart) phase_next = KICK;
                   else if (phase_done) phase_next = TAIL;
            TAIL:  if (restart) phase_next = KICK;
                   else if (phase_done) phase_next = READY;
            READY: if (restart) phase_next = KICK;
            default: phase_next = KICK;
        endcase
    end

    // A new code during KICK starts the kick again with that code.
    assign kick_start = (phase_next == KICK) && ((phase != KICK) || code_change);

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            phase      <= IDLE;
            count      <= '0;
            replica_en <= 1'b0;
            boost_en   <= 1'b0;
        end else begin
            phase      <= phase_next;
            replica_en <= (phase_next == KICK) || (phase_next == BOOST);
            boost_en   <= (phase_next == BOOST);

            if (kick_start || phase_next != phase)
                count <= '0;
            else if (count != COUNT_LAST)
                count <= count + 1'b1;
        end
    end

    // Registered trim codes
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            trim1_q <= TRIM_DEFAULT;
            trim2_q <= TRIM_DEFAULT;
        end else if (kick_start && code_steady) begin
            {trim1_q, trim2_q} <= trim_sync2;
        end
    end

    // Ready flag
    // Set only on the edge that leaves TAIL and held while READY lasts. Once
    // loop_ok has cleared it, it stays low until the next full sequence.
    always_ff @(posedge clk or posedge loop_down) begin
        if (loop_down)
            vref_rdy <= 1'b0;
        else
            vref_rdy <= (phase_next == READY) && ((phase == TAIL) || vref_rdy);
    end

endmodule

// Flat vectors for d_cosim. The first node of each d_cosim port list maps to
// the most significant bit, so the include lists them in this order.
module culvet_seq_cosim (
    input  logic [10:0] inputs,
    output logic [10:0] outputs
);

    logic       pd, clk, loop_ok;
    logic [3:0] trim1, trim2;
    logic       vref_rdy, replica_en, boost_en;
    logic [3:0] trim1_q, trim2_q;

    assign {pd, clk, loop_ok, trim1, trim2} = inputs;
    assign outputs = {vref_rdy, replica_en, boost_en, trim1_q, trim2_q};

    culvet_seq sequencer (
        .pd         (pd),
        .clk        (clk),
        .loop_ok    (loop_ok),
        .trim1      (trim1),
        .trim2      (trim2),
        .vref_rdy   (vref_rdy),
        .replica_en (replica_en),
        .boost_en   (boost_en),
        .trim1_q    (trim1_q),
        .trim2_q    (trim2_q)
    );

endmodule
