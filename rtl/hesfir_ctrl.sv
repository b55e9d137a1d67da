// Controller of the hesfir filter. A one-hot phase register steps through the four 50 ns phases
// of each 200 ns sample period, and a one-hot slot register counts periods modulo 4 to rotate the
// pool plates of each tap over its one set of branches. FRAME is sampled on the falling CLK edge in
// phase 1 and reloads phase 2 at the next rising edge, so the filter realigns to the front end every
// period. Every output is a registered level: branch enables and plate selects change on falling
// edges, the readout edge and the precharges on rising edges.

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
    output logic [3:0]  tout_sel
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
    logic [3:0] slot, slot_next;

    // reset: asserted at once, released on a rising edge
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign rst = !rst_sync[1];

    // FRAME alignment
    always_ff @(negedge clk or posedge rst)
        if (rst) frame_seen <= 1'b0;
        else     frame_seen <= frame;

    always_comb begin
        slot_next = slot;
        if (frame_seen)
            phase_next = PH2;
        else
            phase_next = {phase[2:0], phase[3]};
        if (phase_next == PH1)
            slot_next = {slot[2:0], slot[3]};
    end

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            phase <= IDLE;
            slot  <= 4'b0001;
        end else begin
            phase <= phase_next;
            slot  <= slot_next;
        end

    // pools: plates of a pool of 2 take turns on odd and even periods, of a pool of 4 on n mod 4
    function automatic logic [1:0] pair(input logic [3:0] s);
        return s[1:0] | s[3:2];
    endfunction

    logic [3:0] slot_coming;
    assign slot_coming = {slot[2:0], slot[3]};

    // branch enables and plate selects, on falling edges
    // Capture selects are indexed by the capture period, the read levels by the reading period.
    // A select turns off at least 50 ns before the next plate's turns on, so two plates of a tap
    // never meet on a shared node whatever the skew of these outputs. The tap readout branches and
    // the adder's input branches share rden.
    always_ff @(negedge clk or posedge rst)
        if (rst) begin
            capen <= 1'b0;
            csel2 <= '0;
            csel4 <= '0;
            rden  <= 1'b0;
            rsel2 <= '0;
            rsel4 <= '0;
            sns2  <= '1;
            sns4  <= '1;
            add_rden <= 1'b0;
        end else begin
            capen <= phase == PH4 || phase == PH1;
            csel2 <= phase == PH4 ? pair(slot_coming) : phase == PH1 ? pair(slot) : 2'b00;
            csel4 <= phase == PH4 ? slot_coming : phase == PH1 ? slot : 4'b0000;
            rden  <= phase == PH1 || phase == PH2;
            rsel2 <= phase == PH1 || phase == PH2 ? pair(slot) : 2'b00;
            rsel4 <= phase == PH1 || phase == PH2 ? slot : 4'b0000;
            // every sense line stays on its precharged plates until the first FRAME
            sns2  <= phase == IDLE ? 2'b11 : phase != PH4 ? pair(slot) : 2'b00;
            sns4  <= phase == IDLE ? 4'b1111 : phase != PH4 ? slot : 4'b0000;
            add_rden <= phase == PH2 || phase == PH3 || phase == PH4;
        end

    // readout and precharge levels, on rising edges
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            pre1_n    <= 1'b0;
            pre2_n    <= '0;
            pre4_n    <= '0;
            rd        <= 1'b0;
            add_pre_n <= 1'b0;
            add_rd    <= 1'b0;
            tout_sel  <= '0;
        end else begin
            pre1_n    <= phase_next != PH3 && phase_next != IDLE;
            pre2_n    <= phase_next == PH3 ? ~pair(slot_next) : phase_next == IDLE ? 2'b00 : 2'b11;
            pre4_n    <= phase_next == PH3 ? ~slot_next : phase_next == IDLE ? 4'b0000 : 4'b1111;
            rd        <= phase_next == PH2;
            add_pre_n <= phase_next != PH1 && phase_next != IDLE;
            add_rd    <= phase_next == PH3 || phase_next == PH4;
            for (int k = 0; k < 4; k++)
                tout_sel[k] <= ten && !test && tsel == 2'(k);
        end

endmodule
