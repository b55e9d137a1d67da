// Controller of the hesfir filter. A one-hot phase register steps through the four 50 ns phases
// of each 200 ns sample period, and a one-hot slot register counts periods modulo 4 to rotate the
// tap pools. FRAME is sampled on the falling CLK edge in phase 1 and reloads phase 2 at the next
// rising edge, so the filter realigns to the front end every period. Every output is a registered
// level, decoded once per pool slot: enables change on falling edges, 25 ns ahead of the phase they serve, and the readout and
// precharge levels change on rising edges.

module hesfir_ctrl (
    input  logic        clk,
    input  logic        frame,
    input  logic        rst_n,
    input  logic        ten,
    input  logic [1:0]  tsel,
    input  logic        test,
    output logic        cap1,
    output logic [1:0]  cap2,
    output logic [3:0]  cap4,
    output logic [1:0]  rden2,
    output logic [3:0]  rden4,
    output logic        pre1_n,
    output logic [1:0]  pre2_n,
    output logic [3:0]  pre4_n,
    output logic        rd,
    output logic        add_pre_n,
    output logic        add_inen,
    output logic        add_rden,
    output logic        add_rd,
    output logic [3:0]  tout_sel
);


    localparam logic [3:0] PH1 = 4'b0001;
    localparam logic [3:0] PH2 = 4'b0010;
    localparam logic [3:0] PH3 = 4'b0100;
    localparam logic [3:0] PH4 = 4'b1000;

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
            phase <= 4'b0000;
            slot  <= 4'b0001;
        end else begin
            phase <= phase_next;
            slot  <= slot_next;
        end

    // pools: registers of a pool of 2 take turns on odd and even periods, of a pool of 4 on n mod 4
    function automatic logic [1:0] pair(input logic [3:0] s);
        return s[1:0] | s[3:2];
    endfunction

    logic [3:0] slot_coming;
    assign slot_coming = {slot[2:0], slot[3]};

    // enables, on falling edges; capture enables are indexed by the capture period, readout enables by the reading period
    always_ff @(negedge clk or posedge rst)
        if (rst) begin
            cap1     <= 1'b0;
            cap2     <= '0;
            cap4     <= '0;
            rden2    <= '0;
            rden4    <= '0;
            add_inen <= 1'b0;
            add_rden <= 1'b0;
        end else begin
            cap1     <= phase == PH4 || phase == PH1;
            cap2     <= phase == PH4 ? pair(slot_coming) : phase == PH1 ? pair(slot) : 2'b00;
            cap4     <= phase == PH4 ? slot_coming : phase == PH1 ? slot : 4'b0000;
            rden2    <= phase == PH1 || phase == PH2 ? pair(slot) : 2'b00;
            rden4    <= phase == PH1 || phase == PH2 ? slot : 4'b0000;
            add_inen <= phase == PH1 || phase == PH2;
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
            pre1_n    <= phase_next != PH3 && phase_next != 4'b0000;
            pre2_n    <= phase_next == PH3 ? ~pair(slot_next) : phase_next == 4'b0000 ? 2'b00 : 2'b11;
            pre4_n    <= phase_next == PH3 ? ~slot_next : phase_next == 4'b0000 ? 4'b0000 : 4'b1111;
            rd        <= phase_next == PH2;
            add_pre_n <= phase_next != PH1 && phase_next != 4'b0000;
            add_rd    <= phase_next == PH3 || phase_next == PH4;
            for (int k = 0; k < 4; k++)
                tout_sel[k] <= ten && !test && tsel == 2'(k);
        end

endmodule
