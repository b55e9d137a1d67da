// Self-checking Icarus testbench of hesfir_ctrl: schedule, reset, FRAME skew and CLK runts.
`timescale 1ns / 10ps

module hesfir_ctrl_tb;

    localparam int NUM_TR = 11;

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
    logic        cap1, pre1_n;
    logic [1:0]  cap2, rden2, pre2_n;
    logic [3:0]  cap4, rden4, pre4_n;
    logic        rd, add_pre_n, add_inen, add_rden, add_rd;
    logic [3:0]  tout_sel;
    logic [10:0] tr_cap, tr_rden, tr_pre_n;

    hesfir_ctrl dut (.*);

    // the registers' controls as the top level wires them: a pool-of-2 register of slot s reads in
    // periods of parity s + 1, a tap 2 register in slots s + 2 and a tap 3 register in slots s + 3
    assign tr_cap   = {cap4, cap4, cap2, cap1};
    assign tr_rden  = {rden4[2], rden4[1], rden4[0], rden4[3], rden4[1], rden4[0], rden4[3], rden4[2],
                       rden2[0], rden2[1], add_inen};
    assign tr_pre_n = {pre4_n[2], pre4_n[1], pre4_n[0], pre4_n[3], pre4_n[1], pre4_n[0], pre4_n[3], pre4_n[2],
                       pre2_n[0], pre2_n[1], pre1_n};

    // case settings
    real    reset_release_ns;
    real    frame_skew_ns;
    int     runt_period;
    int     periods;
    int     failures = 0;
    int     unknown = 0;
    int     checked = 0;

    initial begin
        if (!$value$plusargs("release=%f", reset_release_ns)) reset_release_ns = 112.0;
        if (!$value$plusargs("skew=%f", frame_skew_ns)) frame_skew_ns = 0.0;
        if (!$value$plusargs("runt=%d", runt_period)) runt_period = -1;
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

    // no output may be unknown once reset is asserted
    task automatic check_known(input string where);
        logic [52:0] all;
        all = {tr_cap, tr_rden, tr_pre_n, rd, add_pre_n, add_inen, add_rden, add_rd, tout_sel};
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

    // which register of each tap captured in each period
    int captured[4][64];

    // register i reads in period p when it captured in period p - k, k its tap
    function automatic logic reads_in(input int i, input int p);
        return p >= tap_of(i) && captured[tap_of(i)][p - tap_of(i)] == i - first_of(tap_of(i));
    endfunction

    task automatic check_period(input int p, input bit judge);
        int base;
        int count;
        int k;
        int j;
        base = 200 * p + 200;
        // mid phase 4 of p-1: enables of the coming capture
        #(base - 20 - $time);
        check_known("phase 4");
        for (k = 0; k < 4; k++) begin
            count = 0;
            for (j = 0; j < pool_of_tap(k); j++) if (tr_cap[first_of(k) + j] === 1'b1) begin
                count++;
                captured[k][p] = j;
            end
            if (judge) check(count == 1, 1'b1, $sformatf("one capture enable on tap %0d", k), p);
        end
        // mid phase 1
        #(base + 40 - $time);
        check_known("phase 1");
        for (k = 0; k < 4; k++)
            for (j = 0; j < pool_of_tap(k); j++)
                if (judge) check(tr_cap[first_of(k) + j], j == captured[k][p], $sformatf("cap tap %0d slot %0d", k, j), p);
        if (judge) begin
            check(add_pre_n, 1'b0, "adder precharge in phase 1", p);
            check(add_inen, 1'b1, "adder input enable from mid phase 1", p);
            check(rd, 1'b0, "rd low in phase 1", p);
        end
        // mid phase 2
        #(base + 70 - $time);
        check_known("phase 2");
        if (judge) begin
            check(rd, 1'b1, "rd high in phase 2", p);
            check(add_pre_n, 1'b1, "adder precharge off in phase 2", p);
            for (int i = 0; i < NUM_TR; i++)
                check(tr_rden[i], reads_in(i, p), $sformatf("rden of register %0d", i), p);
        end
        // just after mid phase 2: capture enables are off again
        #(base + 80 - $time);
        if (judge) for (int i = 0; i < NUM_TR; i++) check(tr_cap[i], 1'b0, $sformatf("cap %0d off after mid phase 2", i), p);
        // mid phase 3
        #(base + 120 - $time);
        check_known("phase 3");
        if (judge) begin
            check(rd, 1'b0, "rd low in phase 3", p);
            check(add_rd, 1'b1, "adder readout in phase 3", p);
            check(add_rden, 1'b1, "adder readout enable from mid phase 2", p);
            for (int i = 0; i < NUM_TR; i++) begin
                check(tr_pre_n[i], !reads_in(i, p), $sformatf("precharge of register %0d", i), p);
                check(tr_rden[i], reads_in(i, p), $sformatf("rden of register %0d until mid phase 3", i), p);
            end
        end
        // mid phase 4
        #(base + 170 - $time);
        check_known("phase 4 late");
        if (judge) begin
            check(add_rd, 1'b1, "adder readout in phase 4", p);
            check(add_inen, 1'b0, "adder inputs off in phase 4", p);
            for (int i = 0; i < NUM_TR; i++) begin
                check(tr_pre_n[i], 1'b1, $sformatf("hold of register %0d in phase 4", i), p);
                check(tr_rden[i], 1'b0, $sformatf("rden %0d off in phase 4", i), p);
            end
        end
    endtask

    initial begin
        // right after the start reset is asserted: everything known and precharging
        #2;
        check_known("reset");
        check(&(~tr_pre_n), 1'b1, "all registers precharge in reset", -1);
        check(|{tr_cap, tr_rden, rd, add_rd}, 1'b0, "nothing enabled in reset", -1);
        // the schedule holds once every tap has read a register captured after alignment; a runt costs
        // its period plus the pipeline
        for (int p = 0; p < periods; p++)
            check_period(p, p >= 5 && !(runt_period >= 0 && p >= runt_period && p <= runt_period + 4));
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
        #0.5 check(&(~tr_pre_n), 1'b1, "asynchronous precharge on reset", periods);
        check_known("reset again");
        $display("checks = %0d", checked);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
