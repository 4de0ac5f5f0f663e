// Self-checking testbench of the sequencer around the channel's model on the bench load.
`timescale 1ns/1ps
module sequencer_tb;
    localparam int  PULSE_CYCLES = 1800;     // hang limit of one pulse, balance included
    localparam int  TOTAL_CYCLES = 400000;   // hang limit of the whole bench
    localparam int  BAL_PULSES   = 16;
    localparam int  READ_FROM    = 5;        // first comparator read, in cycles of BAL_WAIT
    localparam int  GIVE_UP      = 9;        // reads before balance gives up
    localparam real OPEN_SHARE   = 33.0 * 8880.0 * 26640.0 / 8589934592.0;   // 90.88 %, balanced open loop
    localparam int  COUNT_CYCLES = 80;       // from capture to a finished count, and margin
    localparam real RESIDUAL_MAX = 50e-3;    // V, after balance
    localparam real C_LOAD       = 240e-9;
    localparam real TAU_D10      = 888e-6;
    localparam real REGION_SPAN  = 2.351;    // (0.46 / 0.30)^2, the copier's overdrive window

    // PINS
    typedef struct packed {
        logic [5:0] code;
        logic       rng;
        logic [3:0] decay;
        logic [3:0] decaya;
        logic [7:0] pw;
    } pins_t;

    logic  clk   = 1'b0;
    logic  rst_n = 1'b0;
    logic  trig  = 1'b0;
    pins_t pins  = '0;
    wire   cmp;
    wire [31:0] vout;

    always #500 clk = ~clk;

    // DUT
    // The d_cosim wrapper is the unit under test, so its vector map and its complement are
    // checked too.
    kulora_seq dut (.vin({clk, rst_n, trig, pins.code, pins.rng, pins.decay, pins.decaya, pins.pw, cmp}), .vout(vout));

    wire [31:0] q = ~vout;
    typedef struct packed {
        logic       busy, dac_en;
        logic [5:0] dac_d;
        logic       rep, a_on, b_on, c_on, leak_a, leak_b;
        logic       src_e1, src_e2, src_dump, snk_e1, snk_e2, cmp_en, pre;
    } ctl_t;
    ctl_t ctl;
    assign ctl = {q[30:17], q[6:2], q[0], q[31]};
    wire       zero    = q[16];
    wire [4:0] reg_sel = q[15:11];
    wire [3:0] decay_q = q[10:7];
    wire       rng_q   = q[1];

    // the block registers, and what they must hold between pulses
    typedef struct packed {
        logic       zero;
        logic [4:0] reg_sel;
        logic [3:0] decay_q;
        logic       rng_q;
    } regs_t;
    regs_t regs;
    assign regs = {zero, reg_sel, decay_q, rng_q};
    regs_t rest = {1'b1, 5'b00001, 4'd0, 1'b0};   // as reset leaves them
    logic [4:0] pulse_region;                      // the region in the last pulse's cathodic phase

    // the comparator as the sequencer's flops sample it: at the last edge and the one before
    logic cmp_edge = 1'b0, cmp_edge_before = 1'b0;
    always @(posedge clk) begin
        cmp_edge_before = cmp_edge;
        cmp_edge = cmp;
    end

    // CHANNEL
    channel_model load (
        .dac_en(ctl.dac_en), .dac_d(ctl.dac_d), .rep(ctl.rep), .a_on(ctl.a_on), .b_on(ctl.b_on),
        .c_on(ctl.c_on), .leak_a(ctl.leak_a), .leak_b(ctl.leak_b), .zero(zero), .decay_q(decay_q),
        .rng_q(rng_q), .src_e1(ctl.src_e1), .src_e2(ctl.src_e2), .src_dump(ctl.src_dump),
        .snk_e1(ctl.snk_e1), .snk_e2(ctl.snk_e2), .cmp_en(ctl.cmp_en), .cmp(cmp)
    );

    // BOOKKEEPING
    int    failures = 0;
    int    case_failures = 0;
    int    cases = 0;
    int    missed = 0;
    string case_name = "start";
    string miss_list = "";
    int    cycles = 0;

    task automatic fail(input string what);
        failures++;
        case_failures++;
        if (case_failures <= 8) $display("  FAIL [%s] at %.3f us: %s", case_name, $realtime / 1000.0, what);
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_failures = 0;
        cases++;
    endtask

    task automatic end_case();
        if (case_failures == 0) begin
            $display("case %-28s pass", case_name);
        end else begin
            $display("case %-28s MISS (%0d failed checks)", case_name, case_failures);
            missed++;
            miss_list = {miss_list, " ", case_name};
        end
    endtask

    always @(posedge clk) begin
        cycles++;
        if (cycles > TOTAL_CYCLES) begin
            fail("bench cycle limit reached");
            report();
        end
    end

    // EXPECTED TIMELINE
    // Cycle k counts from the capture edge, where BUSY rises. Written from the sequence
    // table: PREPARE 4, REPLICATE 16, a warm cycle into the dump, a make-before-break cycle,
    // the cathodic phase, 20 us of interphase (DAC on, then 16 us of replication, warm,
    // make before break), the anodic phase, then balance.
    function automatic ctl_t expected(input int k, input pins_t p);
        ctl_t e;
        int t;
        t = k;
        e = '0;
        e.busy = 1'b1;
        e.snk_e1 = 1'b1;
        e.snk_e2 = 1'b1;
        if (t < 4) begin
            e.dac_en = 1'b1; e.pre = 1'b1;
            return e;
        end
        t -= 4;
        if (t < 16) begin
            e.dac_en = 1'b1; e.dac_d = p.code; e.rep = 1'b1; e.pre = 1'b1;
            return e;
        end
        t -= 16;
        if (t < 1) begin
            e.dac_en = 1'b1; e.dac_d = p.code; e.a_on = 1'b1; e.c_on = 1'b1; e.src_dump = 1'b1;
            return e;
        end
        t -= 1;
        if (t < 1) begin
            e.a_on = 1'b1; e.c_on = 1'b1; e.src_e2 = 1'b1;
            return e;
        end
        t -= 1;
        if (t < p.pw) begin
            e.a_on = 1'b1; e.c_on = 1'b1; e.src_e2 = 1'b1; e.snk_e2 = 1'b0;
            e.leak_a = (p.decay != 4'd0);
            return e;
        end
        t -= p.pw;
        e.snk_e2 = 1'b0;
        if (t < 2) begin
            e.dac_en = 1'b1; e.src_dump = 1'b1; e.pre = 1'b1;
            return e;
        end
        t -= 2;
        if (t < 16) begin
            e.dac_en = 1'b1; e.dac_d = p.code; e.rep = 1'b1; e.src_dump = 1'b1; e.pre = 1'b1;
            return e;
        end
        t -= 16;
        if (t < 1) begin
            e.dac_en = 1'b1; e.dac_d = p.code; e.b_on = 1'b1; e.c_on = 1'b1; e.src_dump = 1'b1;
            return e;
        end
        t -= 1;
        if (t < 1) begin
            e.b_on = 1'b1; e.c_on = 1'b1; e.src_e1 = 1'b1;
            return e;
        end
        t -= 1;
        if (t < p.pw) begin
            e.b_on = 1'b1; e.c_on = 1'b1; e.src_e1 = 1'b1; e.snk_e1 = 1'b0; e.snk_e2 = 1'b1;
            e.leak_b = (p.decaya != 4'd0);
            return e;
        end
        return e;
    endfunction

    function automatic int cathodic_start();
        return 4 + 16 + 2;
    endfunction

    function automatic int anodic_start(input pins_t p);
        return 4 + 16 + 2 + p.pw + 20;
    endfunction

    // the splitter takes the anodic code one cycle into INTER
    function automatic regs_t pulse_regs(input int k, input pins_t p);
        regs_t r;
        r.zero = (p.code == 6'd0);
        r.reg_sel = region_bits(p.code);
        r.decay_q = (k < cathodic_start() + p.pw + 1) ? p.decay : p.decaya;
        r.rng_q = p.rng;
        return r;
    endfunction

    function automatic regs_t reset_regs();
        return {1'b1, 5'b00001, 4'd0, 1'b0};
    endfunction

    // Balance steps: rest, then one pulse as both sinks, source to the electrode, its sink
    // open for 1 us, both sinks, rest.
    function automatic ctl_t balance_step(input int step, input bit into_e2);
        ctl_t e;
        e = '0;
        e.busy = 1'b1; e.c_on = 1'b1; e.cmp_en = 1'b1;
        case (step)
            0: begin e.src_dump = 1'b1; e.snk_e2 = 1'b1; end
            1: begin e.src_dump = 1'b1; e.snk_e1 = 1'b1; e.snk_e2 = 1'b1; end
            2, 4: begin
                e.src_e2 = into_e2; e.src_e1 = !into_e2; e.snk_e1 = 1'b1; e.snk_e2 = 1'b1;
            end
            default: begin
                e.src_e2 = into_e2; e.src_e1 = !into_e2;
                e.snk_e1 = into_e2; e.snk_e2 = !into_e2;
            end
        endcase
        return e;
    endfunction

    function automatic ctl_t idle_outputs();
        ctl_t e;
        e = '0;
        e.snk_e1 = 1'b1;
        e.snk_e2 = 1'b1;
        return e;
    endfunction

    function automatic real lsb(input logic range_1ma);
        return range_1ma ? 15.625e-6 : 1.5625e-6;
    endfunction

    // charge of one array over a phase of w seconds with its overdrive falling over tau
    function automatic real leak_charge(input real w, input logic [3:0] setting);
        real tau;
        if (setting == 4'd0) return w;
        tau = TAU_D10 * 10.0 / setting;
        return w - w * w / tau + w * w * w / (3.0 * tau * tau);
    endfunction

    // the highest code that each of the copier's memory devices is sized for
    function automatic int region_top(input int region);
        case (region)
            0: return 2;
            1: return 5;
            2: return 12;
            3: return 28;
            default: return 63;
        endcase
    endfunction

    function automatic logic [4:0] region_bits(input int c);
        for (int r = 0; r < 4; r++) if (c <= region_top(r)) return 5'b00001 << r;
        return 5'b10000;
    endfunction

    // Open-loop balance pulses for unequal codes: a share of the phases' charge difference
    // in pulses of I0/2 for 1 us, from each array's charge over the phase.
    function automatic real open_pulses_real(input pins_t p);
        real w;
        w = p.pw * 1e-6;
        return OPEN_SHARE * (leak_charge(w, p.decaya) - leak_charge(w, p.decay)) / 1e-6;
    endfunction

    function automatic int open_pulses(input pins_t p);
        real n;
        n = open_pulses_real(p);
        if (n < 0.0) n = -n;
        return $rtoi($floor(n + 1e-6));
    endfunction

    // REGION TABLE (filled by the first case)
    logic [4:0] region_seen [0:63];

    // GENERIC CHECKS
    function automatic string show(input ctl_t c);
        return $sformatf("busy %b dac %b/%0d rep %b abc %b%b%b leak %b%b src e1/e2/dump %b%b%b snk %b%b cmp_en %b pre %b",
                         c.busy, c.dac_en, c.dac_d, c.rep, c.a_on, c.b_on, c.c_on, c.leak_a, c.leak_b,
                         c.src_e1, c.src_e2, c.src_dump, c.snk_e1, c.snk_e2, c.cmp_en, c.pre);
    endfunction

    function automatic string show_regs(input regs_t r);
        return $sformatf("zero %b region %b decay_q %0d rng %b", r.zero, r.reg_sel, r.decay_q, r.rng_q);
    endfunction

    function automatic bit known(input ctl_t c);
        return !$isunknown({c, zero, reg_sel, decay_q, rng_q});
    endfunction

    // between pulses: every output bit
    task automatic check_rest(input string why);
        if (ctl !== idle_outputs()) fail($sformatf("%s: %s", why, show(ctl)));
        if (regs !== rest) fail($sformatf("%s: %s, expected %s", why, show_regs(regs), show_regs(rest)));
    endtask

    // make before break: a source reaches an electrode only while that electrode's sink is
    // closed, and one sink always holds; a floating electrode is judged by its voltage
    ctl_t prev_ctl = '0;
    task automatic check_handover(input ctl_t c, input ctl_t was);
        if (c.src_e1 + c.src_e2 + c.src_dump > 1) fail("two steering paths at once");
        if (!c.snk_e1 && !c.snk_e2) fail("both sinks open");
        if (c.src_e1 && !was.src_e1 && !c.snk_e1) fail("source reached E1 with its sink open");
        if (c.src_e2 && !was.src_e2 && !c.snk_e2) fail("source reached E2 with its sink open");
        if (c.cmp_en && (c.a_on || c.b_on)) fail("comparator on during a phase");
        if ((c.rep || c.dac_d != 6'd0) && !c.dac_en) fail("DAC code or replication with the DAC off");
    endtask

    // one sample a cycle
    task automatic sample_wait();
        #1000;
    endtask

    // PULSE
    // Raises TRIG trig_offset ns after a rising edge with the pins `held`, changes them to
    // `moved` change_at ns from the capture edge (the third rising edge after TRIG), and
    // checks the whole pulse against the timeline. With change_at = 0 either set may be
    // captured, but every register must agree with one of them.
    typedef enum int { MEDDLE_NONE, MEDDLE_INPUTS, MEDDLE_TRIG, MEDDLE_PW_REG } meddle_t;

    task automatic run_pulse(input pins_t held, input pins_t moved, input real change_at,
                             input int trig_offset, input meddle_t meddle, input int want_pulses);
        real   t_capture;
        pins_t p;
        ctl_t  e;
        int    k, pulses, opened, owed, open_len, open_held;
        bit    done, open_dir;
        real   i0, q_before, q_pulse, q_expect;
        real   residual_start, residual_loop, residual_end, tolerance, v_before;
        // the bench's own model of balance: rest cycles, pulse steps, reads
        bit    resting, first, have_read, last_read, dir, read;
        int    at;

        pins = held;
        load.clear();
        v_before = load.vcap;
        @(posedge clk);
        #(trig_offset);
        trig = 1'b1;
        t_capture = $realtime - trig_offset + 3000.0;

        fork
            begin
                if (change_at > -900.0 && change_at < 900.0) begin
                    #(t_capture + change_at - $realtime);
                    pins = moved;
                end
            end
        join_none

        // synchroniser: nothing before the capture edge
        repeat (2) begin
            @(posedge clk);
            #100;
            if (ctl.busy) fail("BUSY before the third edge after TRIG");
        end
        @(posedge clk);
        if ($realtime != t_capture) fail("capture edge out of step");
        if (meddle == MEDDLE_PW_REG) begin
            // a split capture: pw_r lands at 0 while the state leaves IDLE
            #0.001 dut.u_seq.pw_r = 8'd0;
        end
        #400;

        // which set was captured
        if (change_at < 0.0)      p = moved;
        else if (change_at > 0.0) p = held;
        else if (ctl.busy && rng_q == moved.rng && decay_q == moved.decay && moved.pw != 0) p = moved;
        else if (ctl.busy) p = held;
        else p = (moved.pw == 8'd0) ? moved : held;

        // captured registers, the decoded ones a cycle later
        if (rng_q !== p.rng) fail("RANGE register differs from the captured pin");
        if (decay_q !== p.decay) fail("DECAY register differs from the captured pin");
        if (zero !== rest.zero || reg_sel !== rest.reg_sel) fail("ZERO or the region moved at the capture edge");
        rest = pulse_regs(0, p);

        if (p.pw == 8'd0) begin
            if (ctl.busy) fail("TRIG accepted with PW = 0");
            rest = reset_regs();
            sample_wait();
            idle_for(40, "outputs left IDLE with PW = 0");
            trig = 1'b0;
            return;
        end
        if (!ctl.busy) begin
            fail("no BUSY at the capture edge");
            trig = 1'b0;
            repeat (20) sample_wait();
            return;
        end

        if (meddle == MEDDLE_PW_REG) begin
            rest = reset_regs();
            for (k = 0; k < 8; k++) begin
                if (k > 0 && ctl.busy) begin
                    if (ctl.rep || ctl.a_on || ctl.b_on || ctl.c_on || ctl.src_e1 || ctl.src_e2)
                        fail($sformatf("a phase began with PW register 0: %s", show(ctl)));
                end
                if (k >= 4) check_rest("PW register 0 did not return to IDLE");
                sample_wait();
            end
            trig = 1'b0;
            return;
        end

        // the timed part
        pulses = 0;
        opened = 0;
        owed = open_pulses(p);
        open_dir = (p.decay > p.decaya);
        done = 0;
        residual_start = 0.0;
        residual_loop = 0.0;
        residual_end = 0.0;
        resting = 1;
        at = 0;
        first = 1;
        have_read = 0;
        dir = 0;
        i0 = (p.code == 6'd0) ? 0.0 : p.code * lsb(p.rng);
        prev_ctl = idle_outputs();
        for (k = 0; k < PULSE_CYCLES && !done; k++) begin
            if (k == 1 && !ctl.busy && change_at == 0.0 && (held.pw == 8'd0 || moved.pw == 8'd0)) begin
                // the race at the capture edge left PW 0 in its register: refused in PREPARE
                rest = reset_regs();
                idle_for(12, "after a PW of 0 refused");
                trig = 1'b0;
                repeat (2) sample_wait();
                return;
            end
            if (!known(ctl)) fail("unknown output");
            if (k == cathodic_start()) pulse_region = reg_sel;
            check_handover(ctl, prev_ctl);
            if (k >= 1 && regs !== (ctl.busy ? pulse_regs(k, p) : reset_regs()))
                fail($sformatf("cycle %0d: %s, expected %s", k, show_regs(regs),
                               show_regs(ctl.busy ? pulse_regs(k, p) : reset_regs())));

            if (meddle == MEDDLE_INPUTS && k % 7 == 3) pins = $urandom;
            if (meddle == MEDDLE_TRIG && k < anodic_start(p) + p.pw - 2 && k % 3 == 0) trig = !trig;
            if (meddle == MEDDLE_TRIG && k == anodic_start(p) + p.pw - 2) trig = 1'b1;
            if (meddle != MEDDLE_TRIG && k == 4) trig = 1'b0;

            if (k < anodic_start(p) + p.pw) begin
                e = expected(k, p);
                if (ctl !== e) fail($sformatf("cycle %0d: %s, expected %s", k, show(ctl), show(e)));
                if (k == cathodic_start() && i0 > 0.0
                    && (load.iload > -0.99 * i0 || load.iload < -1.01 * i0))
                    fail($sformatf("cathodic current %.3g A, expected %.3g A", -load.iload, i0));
                if (k == anodic_start(p) && i0 > 0.0
                    && (load.iload < 0.99 * i0 * (1.0 + load.mismatch / 2.0)
                        || load.iload > 1.01 * i0 * (1.0 + load.mismatch / 2.0)))
                    fail($sformatf("anodic current %.3g A, expected %.3g A", load.iload, i0));
                if (i0 == 0.0 && (load.iload > 1e-12 || load.iload < -1e-12) && !(ctl.snk_e1 && ctl.snk_e2))
                    fail("load current at code 0");
            end else begin
                // BALANCE, against the bench's own model of it
                if (k == anodic_start(p) + p.pw) begin
                    residual_start = load.vcap;
                    residual_loop = load.vcap;
                    q_expect = i0 / 2.0 * (p.pw * 1e-6 + leak_charge(p.pw * 1e-6, p.decay));
                    if (i0 > 0.0 && (load.q_cathodic < 0.99 * q_expect || load.q_cathodic > 1.01 * q_expect))
                        fail($sformatf("cathodic charge %.4g C, expected %.4g C", load.q_cathodic, q_expect));
                    q_expect = i0 / 2.0 * (p.pw * 1e-6 + (1.0 + load.mismatch) * leak_charge(p.pw * 1e-6, p.decaya));
                    if (i0 > 0.0 && (load.q_anodic < 0.99 * q_expect || load.q_anodic > 1.01 * q_expect))
                        fail($sformatf("anodic charge %.4g C, expected %.4g C", load.q_anodic, q_expect));
                end
                if (!ctl.busy) begin
                    done = 1;
                    if (!(resting && at < 0)) fail($sformatf("balance ended %s %0d", resting ? "after rest cycle" : "in pulse step", at));
                end else if (resting && at < 0) begin
                    fail($sformatf("balance went on: %s", show(ctl)));
                    done = 1;
                end else begin
                    residual_end = load.vcap;
                    e = resting ? balance_step(0, 1'b0) : balance_step(at == 4 ? 0 : at + 1, dir);
                    if (ctl !== e) fail($sformatf("balance %s %0d: %s, expected %s",
                                                  resting ? "rest cycle" : "pulse step", at, show(ctl), show(e)));
                    if (!resting && at == 0) q_before = load.q_cathodic + load.q_anodic;
                    if (!resting && at == 1) begin
                        if (first) begin
                            if (dir != open_dir) fail("open-loop pulse toward the phase with less leak");
                        end else begin
                            check_direction(dir, pulses - 1, i0 / 2.0 * 1e-6 / C_LOAD);
                        end
                    end
                    if (!resting && at == 3) begin
                        q_pulse = load.q_cathodic + load.q_anodic - q_before;
                        if (q_pulse < 0.99 * open_len * i0 / 2.0 * 1e-6
                            || q_pulse > 1.01 * open_len * i0 / 2.0 * 1e-6 + 1e-15)
                            fail($sformatf("balance pulse of %.4g C, expected %.4g C", q_pulse,
                                           open_len * i0 / 2.0 * 1e-6));
                    end

                    // the next cycle: reads in rest cycles READ_FROM on, of the sample taken
                    // at the edge before this cycle's, two that agree to act
                    // the open-loop pulse keeps its sink open for the whole count
                    if (!resting) begin
                        if (at == 4) begin resting = 1; at = 0; have_read = 0; end
                        else if (at == 2 && open_held + 1 < open_len) open_held++;
                        else at++;
                    end else if (at == 0 && opened < owed) begin
                        resting = 0; dir = open_dir; open_len = owed; opened = owed; open_held = 0;
                    end else if (at >= READ_FROM) begin
                        read = cmp_edge_before;
                        if (at == READ_FROM && first) residual_loop = load.vcap;
                        if (at == READ_FROM + GIVE_UP) begin
                            at = -1;
                        end else if (have_read && last_read == read) begin
                            if ((!first && read != dir) || pulses == BAL_PULSES) at = -1;
                            else begin
                                resting = 0; at = 0; dir = read; first = 0; pulses++;
                                open_len = 1; open_held = 0;
                            end
                        end
                        have_read = 1;
                        last_read = read;
                        if (resting && at >= 0) at++;
                    end else begin
                        at++;
                    end
                end
            end
            prev_ctl = ctl;
            if (!done) sample_wait();
        end
        if (!done) fail("BUSY never fell");

        // the end of balance
        if (opened != owed) fail($sformatf("%0d open-loop pulses, expected %0d", opened, owed));
        if (pulses > BAL_PULSES) fail($sformatf("%0d balance pulses", pulses));
        if (want_pulses >= 0 && pulses != want_pulses)
            fail($sformatf("%0d balance pulses, expected %0d", pulses, want_pulses));
        if (load.cmp_mode == 0 && pulses < BAL_PULSES) begin
            // a working comparator: balance stops once the sign flips, within one step and
            // the load's own discharge through the closed sinks
            tolerance = 1.05 * i0 / 2.0 * 1e-6 / C_LOAD + 0.005 * (residual_loop > 0.0 ? residual_loop : -residual_loop);
            if (pulses == 0) fail("no balance pulse with a working comparator");
            else if (((residual_loop - load.cmp_offset) > 0.0) == ((residual_end - load.cmp_offset) > 0.0))
                fail($sformatf("balance stopped before the sign flipped (%.3f mV)", residual_end * 1e3));
            if (residual_end - load.cmp_offset > tolerance || residual_end - load.cmp_offset < -tolerance)
                fail($sformatf("residual %.3f mV after balance", residual_end * 1e3));
        end
        // a load that a stuck comparator or an aborted pulse left charged is not held to it
        if (load.cmp_mode == 0 && v_before < 10e-3 && v_before > -10e-3
            && (residual_end > RESIDUAL_MAX || residual_end < -RESIDUAL_MAX))
            fail($sformatf("residual %.3f mV after balance, beyond %.0f mV", residual_end * 1e3, RESIDUAL_MAX * 1e3));
        $display("  %-28s code %0d range %0d decay %0d/%0d pw %0d: %.2f mV before balance, %0d open-loop pulses, %.2f mV, %0d more, %.2f mV",
                 case_name, p.code, p.rng, p.decay, p.decaya, p.pw, residual_start * 1e3, opened,
                 residual_loop * 1e3, pulses, residual_end * 1e3);

        // the model's alarms over the pulse
        if (load.no_path > 0) fail("held current with no steering path");
        if (load.no_return > 0) fail("source into an electrode with no return");
        if (load.bad_rep > 0) fail("replication with the DAC off");
        if (load.ve_min < -0.3) fail($sformatf("electrode at %.3f V", load.ve_min));

        // IDLE after it, and no second pulse from a TRIG left high
        rest = reset_regs();
        idle_for(12, "not IDLE after the pulse");
        trig = 1'b0;
        repeat (2) sample_wait();
    endtask

    // A comparator pulse goes toward zero as a working comparator sees it, and every pulse
    // of one balance goes the same way. Within half a step of the threshold the load's
    // discharge since the reads may have crossed it, so the direction is not judged there.
    bit first_dir;
    task automatic check_direction(input bit into_e2, input int given, input real step);
        bit right, near;
        near = (load.vcap - load.cmp_offset < step / 2.0) && (load.vcap - load.cmp_offset > -step / 2.0);
        case (load.cmp_mode)
            1: right = 1'b1;
            2: right = 1'b0;
            default: right = (load.vcap > load.cmp_offset);
        endcase
        if (load.cmp_mode == 3) fail("balance pulse from a comparator that never agreed with itself");
        else if (into_e2 != right && !(load.cmp_mode == 0 && near))
            fail($sformatf("balance pulse %0d the wrong way (%.2f mV)", given + 1, load.vcap * 1e3));
        if (given > 0 && into_e2 != first_dir) fail("balance changed direction");
        first_dir = into_e2;
    endtask

    // equal codes in both phases
    function automatic pins_t set(input int c, input int r, input int d, input int w);
        return set_codes(c, r, d, d, w);
    endfunction

    function automatic pins_t set_codes(input int c, input int r, input int d, input int da, input int w);
        pins_t s;
        s.code = c; s.rng = r; s.decay = d; s.decaya = da; s.pw = w;
        return s;
    endfunction

    task automatic pulse(input pins_t s);
        run_pulse(s, s, 1e9, 300, MEDDLE_NONE, -1);
    endtask

    task automatic idle_for(input int n, input string why);
        repeat (n) begin
            check_rest(why);
            sample_wait();
        end
    endtask

    // raise TRIG and stop 30 us after the capture edge, inside the cathodic phase
    task automatic start_pulse(input pins_t s);
        pins = s;
        @(posedge clk);
        #300;
        trig = 1'b1;
        repeat (33) @(posedge clk);
        #250;
        rest = pulse_regs(30, s);
    endtask

    // Reads the balance count that the sequencer forms after a capture, then aborts the
    // pulse with a reset. The count is compared with the bench's own, from the phase charges.
    task automatic count_only(input pins_t s);
        int    got, want, lower;
        real   n;
        pins = s;
        @(posedge clk);
        #300;
        trig = 1'b1;
        repeat (3 + COUNT_CYCLES) @(posedge clk);
        #100;
        got = dut.u_seq.open_count;
        n = open_pulses_real(s);
        if (n < 0.0) n = -n;
        want = open_pulses(s);
        lower = $rtoi($floor(n - 1e-6));
        if (got != want && got != lower)
            fail($sformatf("decay %0d/%0d pw %0d: count %0d, expected %0d (%.4f)", s.decay, s.decaya, s.pw, got, want, n));
        if ((dut.u_seq.decay_r > dut.u_seq.decaya_r) != (s.decay > s.decaya)) fail("count direction");
        rst_n = 1'b0;
        trig = 1'b0;
        #1000;
        rst_n = 1'b1;
        rest = reset_regs();
        #1000;
    endtask

    task automatic report();
        $display("cases = %0d", cases);
        $display("missed_cases = %0d", missed);
        if (missed > 0) $display("listed misses:%s", miss_list);
        $display("failures = %0d", failures);
        $finish;
    endtask

    // CASES
    int c;
    int count_widths [6] = '{1, 20, 64, 128, 200, 255};
    int first_code [0:4];
    int last_code [0:4];
    initial begin
        load.cmp_mode = 0;
        load.cmp_offset = 2e-3;
        load.cmp_valid = 1000.0;
        load.mismatch = 0.02;
        rst_n = 1'b0;
        #2300;
        rst_n = 1'b1;
        #3000;

        begin_case("reset_idle");
        idle_for(5, "after reset");
        end_case();

        // every code once, short phases, both ranges; then the region decode's rules
        begin_case("codes_and_regions");
        for (c = 0; c < 64; c++) begin
            run_pulse(set(c, c % 2, c % 16, 1 + c % 3), set(c, c % 2, c % 16, 1 + c % 3), 1e9, 300,
                      MEDDLE_NONE, -1);
            region_seen[c] = pulse_region;
        end
        for (c = 0; c < 5; c++) begin
            first_code[c] = 0;
            last_code[c] = 0;
        end
        for (c = 1; c < 64; c++) begin
            if (!$onehot(region_seen[c])) fail($sformatf("code %0d: region %b not one-hot", c, region_seen[c]));
            else begin
                if (c > 1 && region_seen[c] < region_seen[c - 1]) fail($sformatf("code %0d: region falls", c));
                if (first_code[$clog2(region_seen[c])] == 0) first_code[$clog2(region_seen[c])] = c;
                last_code[$clog2(region_seen[c])] = c;
            end
        end
        for (c = 0; c < 5; c++) begin
            if (first_code[c] == 0) fail($sformatf("region %0d unused", c));
            else if (real'(last_code[c]) / first_code[c] > REGION_SPAN)
                fail($sformatf("region %0d spans codes %0d..%0d", c, first_code[c], last_code[c]));
            else $display("  region %0d: codes %0d..%0d", c, first_code[c], last_code[c]);
            if (last_code[c] != region_top(c)) fail($sformatf("region %0d ends at code %0d, the copier's at %0d",
                                                             c, last_code[c], region_top(c)));
        end
        if (!$onehot(region_seen[0])) fail("code 0: region not one-hot");
        end_case();

        begin_case("nominal_code48");
        pulse(set(48, 1, 10, 100));
        end_case();

        begin_case("decay_off");
        pulse(set(48, 1, 0, 100));
        end_case();

        begin_case("reversed_mismatch");
        load.mismatch = -0.02;
        pulse(set(48, 1, 10, 100));
        load.mismatch = 0.02;
        end_case();

        begin_case("pw_1");
        pulse(set(48, 1, 10, 1));
        end_case();

        begin_case("pw_255");
        pulse(set(63, 1, 15, 255));
        end_case();

        begin_case("pw_0");
        pulse(set(48, 1, 10, 0));
        end_case();

        begin_case("code_0");
        pulse(set(0, 1, 10, 50));
        end_case();

        begin_case("trig_phases");
        run_pulse(set(20, 0, 3, 30), set(20, 0, 3, 30), 1e9, 20, MEDDLE_NONE, -1);
        run_pulse(set(20, 0, 3, 30), set(20, 0, 3, 30), 1e9, 980, MEDDLE_NONE, -1);
        end_case();

        begin_case("inputs_in_mid_pulse");
        run_pulse(set(48, 1, 10, 100), set(48, 1, 10, 100), 1e9, 300, MEDDLE_INPUTS, -1);
        run_pulse(set(60, 1, 7, 40), set(60, 1, 7, 40), 1e9, 300, MEDDLE_INPUTS, -1);
        end_case();

        begin_case("trig_while_busy");
        run_pulse(set(48, 1, 10, 60), set(48, 1, 10, 60), 1e9, 300, MEDDLE_TRIG, -1);
        end_case();

        // pins that move at the capture edge: just before, exactly at, just after
        begin_case("capture_edge_before");
        run_pulse(set(60, 1, 5, 10), set(5, 0, 12, 20), -0.001, 300, MEDDLE_NONE, -1);
        run_pulse(set(48, 1, 10, 10), set(48, 1, 10, 0), -0.001, 300, MEDDLE_NONE, -1);
        end_case();

        begin_case("capture_edge_at");
        run_pulse(set(60, 1, 5, 10), set(5, 0, 12, 20), 0.0, 300, MEDDLE_NONE, -1);
        run_pulse(set(5, 0, 12, 20), set(60, 1, 5, 10), 0.0, 300, MEDDLE_NONE, -1);
        run_pulse(set(48, 1, 10, 10), set(48, 1, 10, 0), 0.0, 300, MEDDLE_NONE, -1);
        end_case();

        begin_case("capture_edge_after");
        run_pulse(set(60, 1, 5, 10), set(5, 0, 12, 20), 0.001, 300, MEDDLE_NONE, -1);
        run_pulse(set(48, 1, 10, 10), set(48, 1, 10, 0), 0.001, 300, MEDDLE_NONE, -1);
        end_case();

        begin_case("pw_register_zero");
        run_pulse(set(48, 1, 10, 10), set(48, 1, 10, 10), 1e9, 300, MEDDLE_PW_REG, -1);
        pulse(set(48, 1, 10, 20));
        end_case();

        // comparator faults: at most 16 pulses, and back to IDLE
        begin_case("comparator_stuck_high");
        load.cmp_mode = 1;
        run_pulse(set(48, 1, 10, 100), set(48, 1, 10, 100), 1e9, 300, MEDDLE_NONE, BAL_PULSES);
        end_case();

        begin_case("comparator_stuck_low");
        load.cmp_mode = 2;
        run_pulse(set(48, 1, 10, 100), set(48, 1, 10, 100), 1e9, 300, MEDDLE_NONE, BAL_PULSES);
        end_case();

        begin_case("comparator_chattering");
        load.cmp_mode = 3;
        run_pulse(set(48, 1, 10, 100), set(48, 1, 10, 100), 1e9, 300, MEDDLE_NONE, 0);
        load.cmp_mode = 0;
        end_case();

        // valid only 3 us after enable and after each pulse: until then it shows the wrong sign
        begin_case("comparator_valid_3us");
        load.cmp_valid = 3000.0;
        pulse(set(48, 1, 10, 100));
        load.mismatch = -0.02;
        pulse(set(48, 1, 10, 100));
        load.mismatch = 0.02;
        load.cmp_valid = 1000.0;
        end_case();

        begin_case("comparator_offset_12mV");
        load.cmp_offset = 12e-3;
        pulse(set(48, 1, 10, 100));
        load.cmp_offset = -12e-3;
        pulse(set(48, 1, 10, 100));
        load.cmp_offset = 2e-3;
        end_case();

        // Valid 4.5 us after enable and after each pulse: the first read of the two-flop
        // synchroniser sees the wrong sign and the next two agree, one cycle later.
        begin_case("comparator_valid_4us5");
        load.cmp_valid = 4500.0;
        pulse(set(48, 1, 10, 100));
        load.mismatch = -0.02;
        pulse(set(48, 1, 10, 100));
        load.mismatch = 0.02;
        load.cmp_valid = 1000.0;
        end_case();

        // unequal codes: an open-loop count toward the phase with more leak, then the comparator
        begin_case("codes_15_0");
        pulse(set_codes(48, 1, 15, 0, 200));
        pulse(set_codes(48, 1, 15, 0, 255));
        pulse(set_codes(48, 1, 15, 0, 20));
        pulse(set_codes(48, 1, 15, 0, 28));
        end_case();

        begin_case("codes_0_15");
        pulse(set_codes(48, 1, 0, 15, 200));
        pulse(set_codes(48, 1, 0, 15, 255));
        pulse(set_codes(48, 1, 0, 15, 20));
        end_case();

        begin_case("codes_9_4");
        pulse(set_codes(48, 1, 9, 4, 200));
        pulse(set_codes(48, 1, 4, 9, 200));
        pulse(set_codes(48, 1, 9, 4, 60));
        pulse(set_codes(48, 1, 4, 9, 60));
        end_case();

        // the count does not depend on the current: 100 uA range, and a small code
        begin_case("codes_unequal_ranges");
        pulse(set_codes(30, 0, 12, 3, 150));
        pulse(set_codes(7, 1, 3, 12, 150));
        end_case();

        // a stuck comparator adds its 16 pulses after the count
        begin_case("codes_unequal_stuck");
        load.cmp_mode = 2;
        run_pulse(set_codes(48, 1, 15, 0, 100), set_codes(48, 1, 15, 0, 100), 1e9, 300, MEDDLE_NONE, BAL_PULSES);
        load.cmp_mode = 0;
        pulse(set(48, 1, 10, 100));
        end_case();

        // the count over every pair of codes at six phase widths, with the load set aside
        begin_case("count_table");
        load.paused = 1'b1;
        foreach (count_widths[w])
            for (int d = 0; d < 16; d++)
                for (int da = 0; da < 16; da++)
                    count_only(set_codes(0, 1, d, da, count_widths[w]));
        load.paused = 1'b0;
        pulse(set(48, 1, 10, 100));
        end_case();

        // TRIG high through a reset never fires; it must be seen low first
        begin_case("trig_high_through_reset");
        pins = set(48, 1, 10, 50);
        trig = 1'b1;
        #3300;
        rst_n = 1'b0;
        #2000;
        rst_n = 1'b1;
        rest = reset_regs();
        idle_for(20, "TRIG high through reset");
        trig = 1'b0;
        #3000;
        pulse(set(48, 1, 10, 50));
        end_case();

        // reset in mid-pulse: outputs to IDLE at once, asynchronously, and no restart
        begin_case("reset_in_mid_pulse");
        start_pulse(set(48, 1, 10, 100));
        if (!(ctl.src_e2 && !ctl.snk_e2)) fail("not in the cathodic phase before the reset");
        rst_n = 1'b0;
        rest = reset_regs();
        #5;
        check_rest("outputs under reset");
        #1000;
        rst_n = 1'b1;
        idle_for(20, "after a reset with TRIG high");
        trig = 1'b0;
        #3000;
        pulse(set(48, 1, 10, 100));
        end_case();

        // every illegal state code, forced in IDLE and in the cathodic phase, falls to IDLE
        begin_case("illegal_state");
        for (c = 12; c < 16; c++) begin
            @(posedge clk);
            #300;
            dut.u_seq.state = kulora_pkg::state_t'(c);
            @(posedge clk);
            #100;
            if (dut.u_seq.state !== kulora_pkg::S_IDLE) fail($sformatf("state %0d forced in IDLE stayed", c));
            idle_for(5, "illegal state in IDLE");

            start_pulse(set(48, 1, 10, 100));
            dut.u_seq.state = kulora_pkg::state_t'(c);
            @(posedge clk);
            #100;
            if (dut.u_seq.state !== kulora_pkg::S_IDLE) fail($sformatf("state %0d forced in a phase stayed", c));
            rest = reset_regs();
            check_rest($sformatf("outputs one edge after state %0d", c));
            #500;
            idle_for(10, "after an illegal state");
            trig = 1'b0;
            #3000;
        end
        pulse(set(48, 1, 10, 100));
        end_case();

        report();
    end
endmodule
