// Controller of the hesfir filter. A one-hot phase register steps through the four 50 ns phases
// of each 200 ns sample period, and a one-hot slot register counts periods modulo 4 to rotate the
// pool plates of each tap over its one set of branches. FRAME is sampled on the falling CLK edge in
// phase 1 and reloads phase 2 at the next rising edge, so the filter realigns to the front end every
// period. Every output is a registered level, or the AND of two levels registered on opposite CLK
// edges, which never change together. No branch enable or plate select changes inside the capture
// window (5 to 45 ns into phase 1) or the readout ramps (from the phase 2 and phase 3 edges): each
// changes at the phase 1, phase 2 or phase 3 edge, before a ramp starts, or 25 ns into phase 4.
// With TEST high the input is gated to zero except for one reference pulse every nine periods, and
// TOUT shows each tap before and after it, so a tester can take every plate's coefficient.

module hesfir_ctrl (
    input  logic        clk,
    input  logic        frame,
    input  logic        rst_n,
    input  logic        ten,
    input  logic [1:0]  tsel,
    input  logic        test,
    output logic        capen,
    output logic [1:0]  csel2,
    output logic [3:0]  csel4,
    output logic        rden,
    output logic [1:0]  rsel2,
    output logic [3:0]  rsel4,
    output logic [1:0]  sns2,
    output logic [3:0]  sns4,
    output logic        pre1_n,
    output logic [1:0]  pre2_n,
    output logic [3:0]  pre4_n,
    output logic        rd,
    output logic        add_pre_n,
    output logic        add_rden,
    output logic        add_rd,
    output logic [3:0]  tout_sel,
    output logic        in_en
);

    localparam logic [3:0] PH1 = 4'b0001;
    localparam logic [3:0] PH2 = 4'b0010;
    localparam logic [3:0] PH3 = 4'b0100;
    localparam logic [3:0] PH4 = 4'b1000;
    localparam logic [3:0] IDLE = 4'b0000;

    logic [1:0] rst_sync;
    logic       rst;
    logic       frame_seen;
    logic [3:0] phase, phase_next;
    logic [3:0] slot_q, slot_next;
    logic       slot_legal;
    logic [3:0] slot;

    // reset: asserted at once, released on a rising edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign rst = !rst_sync[1];

    // FRAME alignment
    always_ff @(negedge clk or posedge rst)
        if (rst) frame_seen <= 1'b0;
        else     frame_seen <= frame;

    // The slot register must hold one bit. A CLK runt that only some of its flops take could leave
    // 0000 (no plate, so taps 1 to 3 never trip) or two bits (two plates on one node) until the
    // next reset, so any other value selects no plate and reloads 0001 on the next rising edge.
    assign slot_legal = slot_q == 4'b0001 || slot_q == 4'b0010 || slot_q == 4'b0100 || slot_q == 4'b1000;
    assign slot = slot_legal ? slot_q : 4'b0000;

    always_comb begin
        slot_next = slot_q;
        if (frame_seen)
            phase_next = PH2;
        else
            phase_next = {phase[2:0], phase[3]};
        if (!slot_legal)
            slot_next = 4'b0001;
        else if (phase_next == PH1)
            slot_next = {slot_q[2:0], slot_q[3]};
    end

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            phase  <= IDLE;
            slot_q <= 4'b0001;
        end else begin
            phase  <= phase_next;
            slot_q <= slot_next;
        end

    // pools: plates of a pool of 2 take turns on odd and even periods, of a pool of 4 on n mod 4
    function automatic logic [1:0] pair(input logic [3:0] s);
        return s[1:0] | s[3:2];
    endfunction

    logic [3:0] slot_coming;
    assign slot_coming = {slot[2:0], slot[3]};

    // branch enables and plate selects
    // Capture selects are indexed by the capture period, the read levels by the reading period.
    // A select turns off at least 50 ns before the next plate's turns on, so two plates of a tap
    // never meet on a shared node whatever the skew of these outputs. The tap readout branches and
    // the adder's input branches share rden.
    // Every edge that moves the bias lines or a plate falls outside the running ramps (Architecture,
    // Branches): the capture branches turn on 25 ns into phase 4 and off at the phase 2 edge, as
    // the tap readouts start; the readout branches, their selects and the sense switches turn on
    // at the phase 1 edge, 5 ns before the first capture starts, and the readout branches off at
    // the phase 3 edge, after the last tap has tripped and as the adder's readout starts; the
    // adder's readout branch turns on at the phase 2 edge and off 25 ns into phase 4, after its
    // readout. The readout branches stay on for 100 ns, the capture branches for 75 ns and the
    // adder's readout branch for 125 ns.
    logic       capen_f, add_rden_f, add_rden_r, capture_r;
    logic [1:0] csel2_f;
    logic [3:0] csel4_f;

    // levels on falling edges
    always_ff @(negedge clk or posedge rst)
        if (rst) begin
            capen_f    <= 1'b0;
            csel2_f    <= '0;
            csel4_f    <= '0;
            add_rden_f <= 1'b0;
        end else begin
            // on 25 ns into phase 4, off 25 ns into phase 2, where capture_r has already cut them
            capen_f    <= phase == PH4 || phase == PH1;
            csel2_f    <= phase == PH4 ? pair(slot_coming) : phase == PH1 ? pair(slot) : 2'b00;
            csel4_f    <= phase == PH4 ? slot_coming : phase == PH1 ? slot : 4'b0000;
            // on 25 ns into phase 1, before add_rden_r; off 25 ns into phase 4
            add_rden_f <= phase == PH1 || phase == PH2 || phase == PH3;
        end

    // levels on rising edges
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            capture_r  <= 1'b0;
            add_rden_r <= 1'b0;
            rden  <= 1'b0;
            rsel2 <= '0;
            rsel4 <= '0;
            sns2  <= '1;
            sns4  <= '1;
        end else begin
            // high from the phase 4 edge to the phase 2 edge, before capen_f rises and after it falls
            capture_r  <= phase_next == PH4 || phase_next == PH1;
            // high from the phase 2 edge to the next phase 1 edge, after add_rden_f rises and falls
            add_rden_r <= phase_next == PH2 || phase_next == PH3 || phase_next == PH4;
            rden  <= phase_next == PH1 || phase_next == PH2;
            rsel2 <= phase_next == PH1 || phase_next == PH2 ? pair(slot_next) : 2'b00;
            rsel4 <= phase_next == PH1 || phase_next == PH2 ? slot_next : 4'b0000;
            // every sense line stays on its precharged plates until the first FRAME
            sns2  <= phase_next == IDLE ? 2'b11 : phase_next != PH4 ? pair(slot_next) : 2'b00;
            sns4  <= phase_next == IDLE ? 4'b1111 : phase_next != PH4 ? slot_next : 4'b0000;
        end

    assign capen    = capen_f & capture_r;
    assign csel2    = csel2_f & {2{capture_r}};
    assign csel4    = csel4_f & {4{capture_r}};
    assign add_rden = add_rden_f & add_rden_r;

    // test sequence, decided on the falling edge in phase 3 for the coming period
    // A round is nine periods: four of zero read on TOUT as the baseline, the reference pulse, and
    // four of zero that read it back (step 0 to 8, reference at 4). Nine periods move the reference
    // one slot on, so four rounds reach every plate. Three more periods of zero lead the first round,
    // because a plate read in the baseline may still hold an input from before TEST. After the fourth
    // round zero is captured and TOUT is off until TEST falls.
    localparam logic [2:0] LEAD = 3'd0;
    localparam logic [2:0] DONE = 3'd5;

    logic       testing;
    logic [3:0] step;
    logic [2:0] round;

    always_ff @(negedge clk or posedge rst)
        if (rst) begin
            testing <= 1'b0;
            step    <= '0;
            round   <= LEAD;
        end else if (phase == PH3) begin
            if (!test)
                testing <= 1'b0;
            else if (!testing) begin
                testing <= 1'b1;
                step    <= 4'd6;
                round   <= LEAD;
            end else if (round != DONE) begin
                step <= step == 4'd8 ? 4'd0 : step + 4'd1;
                if (step == 4'd8)
                    round <= round + 3'd1;
            end
        end

    logic shown;
    assign shown = round != LEAD && round != DONE && step != 4'd8;

    // readout, precharge, TOUT and input gate levels, on rising edges
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            pre1_n    <= 1'b0;
            pre2_n    <= '0;
            pre4_n    <= '0;
            rd        <= 1'b0;
            add_pre_n <= 1'b0;
            add_rd    <= 1'b0;
            tout_sel  <= '0;
            in_en     <= 1'b1;
        end else begin
            pre1_n    <= phase_next != PH3 && phase_next != IDLE;
            pre2_n    <= phase_next == PH3 ? ~pair(slot_next) : phase_next == IDLE ? 2'b00 : 2'b11;
            pre4_n    <= phase_next == PH3 ? ~slot_next : phase_next == IDLE ? 4'b0000 : 4'b1111;
            rd        <= phase_next == PH2;
            add_pre_n <= phase_next != PH1 && phase_next != IDLE;
            add_rd    <= phase_next == PH3 || phase_next == PH4;
            // the test state moves only in phase 3, so these change at the phase 4 edge, clear of
            // every input pulse and tap pulse
            for (int k = 0; k < 4; k++)
                tout_sel[k] <= testing ? shown && step[1:0] == 2'(k) : ten && !test && tsel == 2'(k);
            in_en     <= !testing || step == 4'd4;
        end

endmodule
