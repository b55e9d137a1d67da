// Self-checking Icarus testbench of hesfir_ctrl: schedule, plate hand-over, reset, FRAME skew and CLK runts.
`timescale 1ns / 10ps

module hesfir_ctrl_tb;

    localparam int NUM_PLATES = 11;
    localparam real MIN_GAP_NS = 25.0;

    function automatic int tap_of(input int i);
        return i == 0 ? 0 : i < 3 ? 1 : i < 7 ? 2 : 3;
    endfunction

    function automatic int first_of(input int k);
        return (1 << k) - 1;
    endfunction

    function automatic int pool_of_tap(input int k);
        return k == 0 ? 1 : k == 1 ? 2 : 4;
    endfunction

    logic        clk_base, runt = 0, clk, frame = 0, rst_n = 0, ten = 0, test = 0;
    logic [1:0]  tsel = 0;
    logic        capen, rden, pre1_n;
    logic [1:0]  csel2, rsel2, sns2, pre2_n;
    logic [3:0]  csel4, rsel4, sns4, pre4_n;
    logic        rd, add_pre_n, add_rden, add_rd;
    logic [3:0]  tout_sel;
    logic        in_en;
    logic [10:0] plate_csel, plate_rsel, plate_sns, plate_pre_n;

    hesfir_ctrl dut (.*);

    // plate controls as the top level wires them: tap 0's plate has its selects tied on, plate s of
    // tap 1 reads in periods of parity s + 1, of tap 2 in slots s + 2 and of tap 3 in slots s + 3
    assign plate_csel  = {csel4, csel4, csel2, 1'b1};
    assign plate_rsel  = {rsel4[2], rsel4[1], rsel4[0], rsel4[3], rsel4[1], rsel4[0], rsel4[3], rsel4[2],
                          rsel2[0], rsel2[1], 1'b1};
    assign plate_sns   = {sns4[2], sns4[1], sns4[0], sns4[3], sns4[1], sns4[0], sns4[3], sns4[2],
                          sns2[0], sns2[1], 1'b1};
    assign plate_pre_n = {pre4_n[2], pre4_n[1], pre4_n[0], pre4_n[3], pre4_n[1], pre4_n[0], pre4_n[3], pre4_n[2],
                          pre2_n[0], pre2_n[1], pre1_n};

    // case settings
    real    reset_release_ns;
    real    frame_skew_ns;
    int     runt_period;
    int     force_period;
    logic [3:0] force_slot;
    int     periods;
    int     failures = 0;
    int     unknown = 0;
    int     checked = 0;

    initial begin
        if (!$value$plusargs("release=%f", reset_release_ns)) reset_release_ns = 112.0;
        if (!$value$plusargs("skew=%f", frame_skew_ns)) frame_skew_ns = 0.0;
        if (!$value$plusargs("runt=%d", runt_period)) runt_period = -1;
        if (!$value$plusargs("force_period=%d", force_period)) force_period = -1;
        if (!$value$plusargs("force_slot=%b", force_slot)) force_slot = 4'b0001;
        if (!$value$plusargs("periods=%d", periods)) periods = 16;
    end

    // clock: rising edges every 50 ns, period p's phase 1 starting at 200 p + 200 ns
    initial clk_base = 1;
    always #25 clk_base = ~clk_base;
    assign clk = clk_base | runt;

    // runt: a 1 ns high glitch 10 ns into the low half of phase 2
    initial begin
        #1;
        if (runt_period >= 0) begin
            #(200.0 * runt_period + 200.0 + 85.0 - 1.0);
            runt = 1;
            #1 runt = 0;
        end
    end

    // FRAME: high over phase 1 (0 to 50 ns of each period), moved by the skew
    initial begin
        #(frame_skew_ns + 200.0);
        forever begin
            frame = 1;
            #50 frame = 0;
            #150;
        end
    end

    initial begin
        #(reset_release_ns) rst_n = 1;
    end

    // a slot register left in a state that is not one-hot, as a CLK runt taken by only some of
    // its flops would leave it: forced 5 ns after the falling edge in phase 2 and released at once
    initial begin
        #1;
        if (force_period >= 0) begin
            #(200.0 * force_period + 200.0 + 80.0 - 1.0);
            force dut.slot_q = force_slot;
            #0.1 release dut.slot_q;
        end
    end

    // no output may be unknown once reset is asserted
    task automatic check_known(input string where);
        logic [60:0] all;
        all = {capen, rden, plate_csel, plate_rsel, plate_sns, plate_pre_n, rd, add_pre_n, add_rden, add_rd, tout_sel, in_en};
        if ($isunknown(all)) begin
            unknown++;
            $display("UNKNOWN at %0t (%s): %b", $time, where, all);
        end
    endtask

    task automatic check(input logic got, input logic want, input string what, input int period);
        checked++;
        if (got !== want) begin
            failures++;
            if (failures < 20) $display("FAIL period %0d t=%0t %s: got %b want %b", period, $time, what, got, want);
        end
    endtask

    // hand-over on the shared nodes of taps 1 to 3: capture node, readout node and sense line
    // Never two plates of a tap on one node, and at least MIN_GAP_NS from the last plate off to the next on.
    bit          judge_gaps = 0;
    bit          judge_legal = 0;     // at most one plate of a tap on a node, also where the schedule is not judged
    int          gap_period = -1;
    logic [3:0]  on_mask[3][4];
    realtime     last_off[3][4];
    realtime     min_gap_ns = 1.0e9;
    int          handovers = 0;

    function automatic logic [10:0] node_controls(input int node);
        return node == 0 ? plate_csel : node == 1 ? plate_rsel : plate_sns;
    endfunction

    initial
        for (int node = 0; node < 3; node++)
            for (int k = 0; k < 4; k++) begin
                on_mask[node][k] = '0;
                last_off[node][k] = -1.0e9;
            end

    always @(plate_csel or plate_rsel or plate_sns) begin
        for (int node = 0; node < 3; node++)
            for (int k = 1; k < 4; k++) begin
                logic [3:0]  mask;
                logic [10:0] controls;
                mask = '0;
                controls = node_controls(node);
                for (int j = 0; j < pool_of_tap(k); j++) mask[j] = controls[first_of(k) + j] === 1'b1;
                if ((judge_gaps || judge_legal) && $countones(mask) > 1)
                    check(1'b0, 1'b1, $sformatf("one plate on node %0d of tap %0d (%b on)", node, k, mask), gap_period);
                // a plate turning off and another turning on in one step is a gap of 0 ns
                if ((on_mask[node][k] & ~mask) != 0)
                    last_off[node][k] = $realtime;
                if ((mask & ~on_mask[node][k]) != 0 && judge_gaps) begin
                    handovers++;
                    if ($realtime - last_off[node][k] < min_gap_ns) min_gap_ns = $realtime - last_off[node][k];
                    check($realtime - last_off[node][k] >= MIN_GAP_NS, 1'b1,
                          $sformatf("%0.1f ns gap on node %0d of tap %0d", $realtime - last_off[node][k], node, k), gap_period);
                end
                on_mask[node][k] = mask;
            end
    end

    // which plate of each tap captured in each period
    int captured[4][64];

    // plate i reads in period p when it captured in period p - k, k its tap
    function automatic logic reads_in(input int i, input int p);
        return p >= tap_of(i) && captured[tap_of(i)][p - tap_of(i)] == i - first_of(tap_of(i));
    endfunction

    task automatic check_period(input int p, input bit judge);
        int base;
        int count;
        int k;
        int j;
        base = 200 * p + 200;
        judge_gaps = judge;
        // a forced slot state must give legal plate controls from the next period on
        judge_legal = force_period >= 0 && p > force_period;
        gap_period = p;
        // phase 4 of p-1 before the falling edge: nothing selected yet
        #(base - 30 - $time);
        check_known("phase 4 early");
        if (judge) begin
            check(capen, 1'b0, "capture branches off late in phase 4", p);
            check(rden, 1'b0, "readout branches off in phase 4", p);
            for (int i = 1; i < NUM_PLATES; i++) begin
                check(plate_csel[i], 1'b0, $sformatf("csel %0d off before the falling edge", i), p);
                check(plate_rsel[i], 1'b0, $sformatf("rsel %0d off in phase 4", i), p);
            end
        end
        // phase 4 of p-1 after the falling edge: selects of the coming capture
        #(base - 20 - $time);
        check_known("phase 4");
        for (k = 1; k < 4; k++) begin
            count = 0;
            for (j = 0; j < pool_of_tap(k); j++) if (plate_csel[first_of(k) + j] === 1'b1) begin
                count++;
                captured[k][p] = j;
            end
            if (judge || judge_legal) check(count == 1, 1'b1, $sformatf("one capture select on tap %0d", k), p);
        end
        captured[0][p] = 0;
        if (judge) begin
            check(capen, 1'b1, "capture branches on from the falling edge in phase 4", p);
            check(add_rden, 1'b0, "adder readout enable off from the falling edge in phase 4", p);
            for (int i = 1; i < NUM_PLATES; i++) check(plate_sns[i], 1'b0, $sformatf("sns %0d off in phase 4", i), p);
        end
        // early phase 1, before the capture window: the plates of this period are read from the edge
        #(base + 3 - $time);
        if (judge) begin
            check(rden, 1'b1, "readout branches on from the phase 1 edge", p);
            for (int i = 0; i < NUM_PLATES; i++) begin
                check(plate_rsel[i], reads_in(i, p), $sformatf("rsel of plate %0d from the phase 1 edge", i), p);
                check(plate_sns[i], reads_in(i, p), $sformatf("sns of plate %0d from the phase 1 edge", i), p);
            end
        end
        // mid phase 1
        #(base + 40 - $time);
        check_known("phase 1");
        if (judge) begin
            check(capen, 1'b1, "capture branches on in phase 1", p);
            check(rden, 1'b1, "readout branches on from mid phase 1", p);
            for (k = 1; k < 4; k++)
                for (j = 0; j < pool_of_tap(k); j++)
                    check(plate_csel[first_of(k) + j], j == captured[k][p], $sformatf("csel tap %0d slot %0d", k, j), p);
            for (int i = 0; i < NUM_PLATES; i++) begin
                check(plate_rsel[i], reads_in(i, p), $sformatf("rsel of plate %0d from mid phase 1", i), p);
                check(plate_sns[i], reads_in(i, p), $sformatf("sns of plate %0d from mid phase 1", i), p);
            end
            check(add_pre_n, 1'b0, "adder precharge in phase 1", p);
            check(add_rden, 1'b0, "adder readout enable off in phase 1", p);
            check(rd, 1'b0, "rd low in phase 1", p);
            check(in_en, 1'b1, "input let in outside test", p);
        end
        // mid phase 2
        #(base + 70 - $time);
        check_known("phase 2");
        if (judge) begin
            check(rd, 1'b1, "rd high in phase 2", p);
            check(add_pre_n, 1'b1, "adder precharge off in phase 2", p);
            check(capen, 1'b0, "capture branches off from the phase 2 edge", p);
            check(add_rden, 1'b1, "adder readout enable from the phase 2 edge", p);
            for (int i = 1; i < NUM_PLATES; i++) check(plate_csel[i], 1'b0, $sformatf("csel %0d off from the phase 2 edge", i), p);
            for (int i = 0; i < NUM_PLATES; i++) begin
                check(plate_rsel[i], reads_in(i, p), $sformatf("rsel of plate %0d", i), p);
                check(plate_sns[i], reads_in(i, p), $sformatf("sns of plate %0d", i), p);
                check(plate_pre_n[i], 1'b1, $sformatf("no precharge of plate %0d in phase 2", i), p);
            end
        end
        // just after mid phase 2: capture branches and selects are still off
        #(base + 80 - $time);
        if (judge) begin
            check(capen, 1'b0, "capture branches off after mid phase 2", p);
            for (int i = 1; i < NUM_PLATES; i++) check(plate_csel[i], 1'b0, $sformatf("csel %0d off after mid phase 2", i), p);
        end
        // mid phase 3
        #(base + 120 - $time);
        check_known("phase 3");
        if (judge) begin
            check(rd, 1'b0, "rd low in phase 3", p);
            check(rden, 1'b0, "readout branches off from the phase 3 edge", p);
            check(add_rd, 1'b1, "adder readout in phase 3", p);
            check(add_rden, 1'b1, "adder readout enable in phase 3", p);
            for (int i = 0; i < NUM_PLATES; i++) begin
                check(plate_pre_n[i], !reads_in(i, p), $sformatf("precharge of plate %0d", i), p);
                check(plate_sns[i], reads_in(i, p), $sformatf("sns of plate %0d through its precharge", i), p);
            end
            for (int i = 1; i < NUM_PLATES; i++) check(plate_rsel[i], 1'b0, $sformatf("rsel %0d off from the phase 3 edge", i), p);
        end
        // after mid phase 3: the readout node is free, the sense line still on its plate
        #(base + 130 - $time);
        if (judge) begin
            check(rden, 1'b0, "readout branches off after mid phase 3", p);
            for (int i = 1; i < NUM_PLATES; i++) check(plate_rsel[i], 1'b0, $sformatf("rsel %0d off after mid phase 3", i), p);
            for (int i = 0; i < NUM_PLATES; i++)
                check(plate_sns[i], reads_in(i, p), $sformatf("sns of plate %0d until the phase 4 edge", i), p);
        end
        // mid phase 4
        #(base + 170 - $time);
        check_known("phase 4 late");
        if (judge) begin
            check(add_rd, 1'b1, "adder readout in phase 4", p);
            check(add_rden, 1'b1, "adder readout enable until mid phase 4", p);
            for (int i = 0; i < NUM_PLATES; i++)
                check(plate_pre_n[i], 1'b1, $sformatf("hold of plate %0d in phase 4", i), p);
            for (int i = 1; i < NUM_PLATES; i++)
                check(plate_sns[i], 1'b0, $sformatf("sns %0d off from the phase 4 edge", i), p);
        end
    endtask

    initial begin
        // right after the start reset is asserted: everything known, every plate precharging on its sense line
        #2;
        check_known("reset");
        check(&(~plate_pre_n), 1'b1, "all plates precharge in reset", -1);
        check(&plate_sns, 1'b1, "all sense switches on in reset", -1);
        check(|{capen, rden, plate_csel[10:1], plate_rsel[10:1], rd, add_rd}, 1'b0, "nothing enabled in reset", -1);
        check(in_en, 1'b1, "input let in during reset", -1);
        // the schedule holds once every tap has read a plate captured after alignment; a runt costs
        // its period plus the pipeline
        for (int p = 0; p < periods; p++)
            check_period(p, p >= 5 && !(runt_period >= 0 && p >= runt_period && p <= runt_period + 4)
                            && !(force_period >= 0 && p >= force_period && p <= force_period + 4));
        judge_gaps = 0;
        judge_legal = 0;
        // TOUT selection
        ten = 1;
        tsel = 2;
        repeat (2) @(posedge clk);
        #1 check(tout_sel == 4'b0100, 1'b1, "tout_sel follows tsel", periods);
        test = 1;
        repeat (2) @(posedge clk);
        #1 check(tout_sel == 4'b0000, 1'b1, "tout_sel off in test", periods);
        // reset asserted mid-period precharges at once
        #7 rst_n = 0;
        #0.5 check(&(~plate_pre_n), 1'b1, "asynchronous precharge on reset", periods);
        check(&plate_sns, 1'b1, "sense switches on at once in reset", periods);
        check_known("reset again");
        check(handovers > 0, 1'b1, "hand-overs were judged", periods);
        $display("handovers = %0d", handovers);
        $display("min_gap_ns = %0.1f", min_gap_ns);
        $display("checks = %0d", checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
