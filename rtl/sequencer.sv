// Sequencer of one kulora biphasic pulse, with its balance and the code-to-region decode.
`timescale 1ns/1ps
module sequencer
    import kulora_pkg::*;
#(
    parameter int PREP_CYC   = 4,
    parameter int REP_CYC    = 16,
    parameter int INTER_CYC  = 18,   // + WARM_A + MBB_A = 20 us of interphase
    parameter int INTER_REP  = 16,   // replication in the last 16 us of INTER
    parameter int SETTLE_CYC = 4,    // comparator settling, from cmp_en to the first sample read
    parameter int BAL_MAX    = 16,
    parameter int GIVE_UP    = 9     // reads without two that agree
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trig,
    input  logic [5:0] code,
    input  logic       rng,
    input  logic [3:0] decay,      // cathodic leak setting
    input  logic [3:0] decaya,     // anodic leak setting
    input  logic [7:0] pw,
    input  logic       cmp,        // comparator: 1 when V(E1) > V(E2)
    output logic       busy,
    output logic       dac_en,
    output logic [5:0] dac_d,
    output logic       rep,
    output logic       a_on,
    output logic       b_on,
    output logic       c_on,
    output logic       leak_a,
    output logic       leak_b,
    output logic       zero,       // code 0: storage gates and the output mirror's gate off
    output logic [4:0] reg_sel,    // copier array region, one-hot
    output logic [3:0] decay_q,
    output logic       src_e1,
    output logic       src_e2,
    output logic       src_dump,
    output logic       snk_e1,
    output logic       snk_e2,
    output logic       rng_q,
    output logic       cmp_en,
    output logic       pre         // mirror-gate precharge: PREPARE, REPLICATE and INTER
);
    // Binary, never recoded: a one-hot state that loses its bit would hold every state
    // flop at 0, and the unused codes decode to IDLE only in this encoding.
    (* fsm_encoding = "none" *)
    state_t     state;
    state_t     state_d;
    logic [7:0] cnt, cnt_d;          // cycles spent in the state
    logic [4:0] npulse, npulse_d;    // balance pulses that the comparator asked for
    logic       dir, dir_d;          // balance direction: 1 = current into E2
    logic       first, first_d;      // no pulse given yet in BALANCE
    logic       rd_valid, rd_valid_d;
    logic       rd_prev, rd_prev_d;

    logic [5:0] code_r;
    logic       rng_r;
    logic [3:0] decay_r;
    logic [3:0] decaya_r;
    logic [3:0] decq_r;              // the code that the splitter sees
    logic       rngq_r;              // the range that the H-bridge sees
    logic [7:0] pw_r;
    logic       zero_r;
    logic [4:0] reg_r;

    // SYNCHRONISERS
    // trig_s resets high, so a TRIG held high through reset must be seen low before its
    // rising edge counts: a reset used as an abort never restarts stimulation.
    logic [2:0] trig_s;              // two flops, then the edge detector's third
    logic [1:0] cmp_s;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trig_s <= 3'b111;
            cmp_s  <= 2'b00;
        end else begin
            trig_s <= {trig_s[1:0], trig};
            cmp_s  <= {cmp_s[0], cmp};
        end
    end
    wire trig_rise = trig_s[1] & ~trig_s[2];
    wire cmp_q     = cmp_s[1];

    // BALANCE COUNT
    // A phase of PW us delivers I0 PW (1 - PW / (2 tau') + PW^2 / (6 tau'^2)), with
    // tau' = 8880 us / DECAY on the bench load. Unequal codes therefore leave a difference of
    //   |DECAY - DECAYA| PW^2 (26640 - PW (DECAY + DECAYA)) / (8880 x 26640)
    // balance pulses (I0/2 for 1 us), whatever I0. BALANCE gives 33 / 2^33 of that product
    // (90.9 % of the difference) open loop, toward E2 when DECAY is the larger, because that
    // phase delivered less. It comes as one pulse whose sink stays open for as many cycles as
    // the count, so the load is shorted through both sinks once, not once a pulse.
    // The product is formed by right-shift multiplication in one register: PW times the
    // code sum, 26640 less that, times PW, times PW again, times 33 |DECAY - DECAYA|. It
    // takes 76 cycles from capture, and BALANCE begins 42 + 2 PW cycles after capture, so a
    // PW below 17 us finds no count. That is right, because the product gives none below
    // 28 us.
    localparam int COUNT_STEPS = 76;

    logic [6:0]  count_step;         // COUNT_STEPS when done
    logic [39:0] product;            // multiplier and partial product, then the count on top
    wire  [4:0]  dsum   = {1'b0, decay_r} + {1'b0, decaya_r};
    wire  [3:0]  ddiff  = (decay_r > decaya_r) ? decay_r - decaya_r : decaya_r - decay_r;
    wire  [8:0]  ddiff33 = {ddiff, 5'd0} + {5'd0, ddiff};
    wire  [6:0]  open_count = product[39:33];
    wire         owing  = (count_step == 7'(COUNT_STEPS)) && (open_count != 7'd0);

    // one step: add the multiplicand to the stage's top nine bits when the multiplier's
    // last bit is set, then shift right
    wire  [8:0] partial  = (count_step < 7'd6)  ? product[13:5]
                         : (count_step < 7'd22) ? product[23:15]
                         : (count_step < 7'd45) ? product[31:23] : product[39:31];
    wire  [8:0] addend   = (count_step < 7'd45) ? {1'b0, pw_r} : ddiff33;
    wire  [9:0] step_sum = {1'b0, partial} + (product[0] ? {1'b0, addend} : 10'd0);

    // cmp_q read in cycle n of BAL_WAIT was sampled at the edge that began cycle n - 1,
    // so the first read waits one cycle past SETTLE_CYC for the synchroniser.
    localparam int READ_FROM = SETTLE_CYC + 1;

    // NEXT STATE
    wire accept = trig_rise && (pw != 8'd0);
    always_comb begin
        state_d    = state;
        cnt_d      = cnt + 8'd1;
        npulse_d   = npulse;
        dir_d      = dir;
        first_d    = first;
        rd_valid_d = rd_valid;
        rd_prev_d  = rd_prev;
        case (state)
            S_IDLE: begin
                cnt_d = 8'd0;
                if (accept) state_d = S_PREPARE;
            end
            // a PW that fell to 0 at the capture edge is refused here: no 256 us phase
            S_PREPARE:   if (pw_r == 8'd0)                  begin state_d = S_IDLE;      cnt_d = 8'd0; end
                         else if (cnt == 8'(PREP_CYC - 1))  begin state_d = S_REPLICATE; cnt_d = 8'd0; end
            S_REPLICATE: if (cnt == 8'(REP_CYC - 1))   begin state_d = S_WARM_C;    cnt_d = 8'd0; end
            S_WARM_C:    begin state_d = S_MBB_C; cnt_d = 8'd0; end
            S_MBB_C:     begin state_d = S_CATHODIC; cnt_d = 8'd0; end
            S_CATHODIC:  if (cnt == pw_r - 8'd1)       begin state_d = S_INTER;     cnt_d = 8'd0; end
            S_INTER:     if (cnt == 8'(INTER_CYC - 1)) begin state_d = S_WARM_A;    cnt_d = 8'd0; end
            S_WARM_A:    begin state_d = S_MBB_A; cnt_d = 8'd0; end
            S_MBB_A:     begin state_d = S_ANODIC; cnt_d = 8'd0; end
            S_ANODIC:    if (cnt == pw_r - 8'd1) begin
                             state_d = S_BAL_WAIT; cnt_d = 8'd0;
                             npulse_d = 5'd0; first_d = 1'b1; rd_valid_d = 1'b0;
                         end
            S_BAL_WAIT: begin
                if (cnt == 8'd0 && owing) begin
                    state_d = S_BAL_PULSE;             // open loop, no read
                    dir_d   = (decay_r > decaya_r);
                    cnt_d   = 8'd0;
                end else if (cnt >= 8'(READ_FROM)) begin
                    // one read a cycle; act on two that agree
                    rd_valid_d = 1'b1;
                    rd_prev_d  = cmp_q;
                    if (cnt == 8'(READ_FROM + GIVE_UP)) begin
                        state_d = S_IDLE;                  // no two reads agreed: give up
                    end else if (rd_valid && (rd_prev == cmp_q)) begin
                        if (!first && (cmp_q != dir)) begin
                            state_d = S_IDLE;              // the residual changed sign
                        end else if (npulse == 5'(BAL_MAX)) begin
                            state_d = S_IDLE;              // pulse budget spent
                        end else begin
                            state_d  = S_BAL_PULSE;
                            dir_d    = cmp_q;              // V(E1) > V(E2): current into E2
                            first_d  = 1'b0;
                            npulse_d = npulse + 5'd1;
                            cnt_d    = 8'd0;
                        end
                    end
                end
            end
            S_BAL_PULSE: if (cnt == 8'd4) begin
                state_d    = S_BAL_WAIT;
                cnt_d      = 8'd0;
                rd_valid_d = 1'b0;
            end else if (cnt == 8'd2 && open_count > 7'd1) begin
                cnt_d = 8'd2;                      // the open-loop pulse's sink stays open
            end
            default: begin state_d = S_IDLE; cnt_d = 8'd0; end
        endcase
    end

    // REGISTERS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= S_IDLE;
            cnt      <= 8'd0;
            npulse   <= 5'd0;
            dir      <= 1'b0;
            first    <= 1'b1;
            rd_valid <= 1'b0;
            rd_prev  <= 1'b0;
            code_r   <= 6'd0;
            rng_r    <= 1'b0;
            decay_r  <= 4'd0;
            decaya_r <= 4'd0;
            decq_r   <= 4'd0;
            rngq_r   <= 1'b0;
            pw_r     <= 8'd0;
            zero_r   <= 1'b1;                 // after reset the storage gates sit at VSS
            reg_r    <= 5'b00001;
            count_step <= 7'(COUNT_STEPS);
            product  <= 40'd0;
        end else begin
            state    <= state_d;
            cnt      <= cnt_d;
            npulse   <= npulse_d;
            dir      <= dir_d;
            first    <= first_d;
            rd_valid <= rd_valid_d;
            rd_prev  <= rd_prev_d;
            // BALANCE COUNT
            if (state == S_IDLE && trig_rise) count_step <= 7'd0;
            else if (count_step < 7'(COUNT_STEPS)) count_step <= count_step + 7'd1;
            if (count_step == 7'd0)       product <= {35'd0, dsum};
            else if (count_step < 7'd6)   product <= {26'd0, step_sum, product[4:1]};
            else if (count_step == 7'd6)  product <= {25'd0, 15'd26640 - product[14:0]};
            else if (count_step < 7'd22)  product <= {16'd0, step_sum, product[14:1]};
            else if (count_step < 7'd45)  product <= {8'd0, step_sum, product[22:1]};
            else if (count_step < 7'(COUNT_STEPS)) product <= {step_sum, product[30:1]};
            else if (state == S_BAL_PULSE && cnt == 8'd2 && open_count != 7'd0)
                product[39:33] <= open_count - 7'd1;
            // The capture enable takes the synchronised edge alone, never the raw PW pin:
            // a PW moving at this edge could otherwise start PREPARE with the last pulse's
            // registers. A PW of 0 captured here is refused in PREPARE.
            if (state == S_IDLE && trig_rise) begin
                code_r  <= code;
                rng_r   <= rng;
                decay_r  <= decay;
                decaya_r <= decaya;
                pw_r     <= pw;
            end
            // The splitter changes code one cycle into INTER, while its leak flows into the
            // park, so the rest of INTER covers its settling before ANODIC.
            // IDLE shows the blocks what reset leaves, so IDLE after a pulse is IDLE after
            // reset: the storage gates at VSS, the mirror parked, the smallest region, no code.
            if (state == S_IDLE && trig_rise)           decq_r <= decay;
            else if (state == S_INTER && cnt == 8'd0)   decq_r <= decaya_r;
            else if (state_d == S_IDLE)                 decq_r <= 4'd0;
            if (state == S_IDLE && trig_rise)           rngq_r <= rng;
            else if (state_d == S_IDLE)                 rngq_r <= 1'b0;
            // decoded from the captured code, one cycle later, so they always agree with it
            zero_r <= (state == S_IDLE) || (state_d == S_IDLE) || (code_r == 6'd0);
            reg_r  <= ((state == S_IDLE) || (state_d == S_IDLE)) ? 5'b00001 : region(code_r);
        end
    end

    // OUTPUTS
    // decoded from the next state and registered
    typedef struct packed {
        logic       busy, dac_en;
        logic [5:0] dac_d;
        logic       rep, a_on, b_on, c_on, leak_a, leak_b;
        logic       src_e1, src_e2, src_dump, snk_e1, snk_e2, cmp_en, pre;
    } ctl_t;

    function automatic ctl_t decode(input state_t s, input logic [7:0] n, input logic d,
                                    input logic [5:0] c, input logic [3:0] dk,
                                    input logic [3:0] dka);
        ctl_t o;
        o = '0;
        o.snk_e1 = 1'b1;                  // IDLE: both electrodes to VSS
        o.snk_e2 = 1'b1;
        case (s)
            S_IDLE: ;
            S_PREPARE:   begin o.busy = 1; o.dac_en = 1; o.pre = 1; end
            S_REPLICATE: begin o.busy = 1; o.dac_en = 1; o.dac_d = c; o.rep = 1; o.pre = 1; end
            // the DAC stays on for the first hold cycle: IN must not fall while the
            // diode switches are still opening
            S_WARM_C:    begin o.busy = 1; o.dac_en = 1; o.dac_d = c; o.a_on = 1; o.c_on = 1; o.src_dump = 1; end
            S_MBB_C:     begin o.busy = 1; o.a_on = 1; o.c_on = 1; o.src_e2 = 1; end
            S_CATHODIC:  begin o.busy = 1; o.a_on = 1; o.c_on = 1; o.src_e2 = 1;
                               o.snk_e2 = 0; o.leak_a = (dk != 4'd0); end
            S_INTER: begin
                o.busy = 1; o.src_dump = 1; o.snk_e2 = 0; o.dac_en = 1; o.pre = 1;
                if (n >= 8'(INTER_CYC - INTER_REP)) begin o.dac_d = c; o.rep = 1; end
            end
            S_WARM_A:    begin o.busy = 1; o.dac_en = 1; o.dac_d = c; o.b_on = 1; o.c_on = 1; o.src_dump = 1; o.snk_e2 = 0; end
            S_MBB_A:     begin o.busy = 1; o.b_on = 1; o.c_on = 1; o.src_e1 = 1; o.snk_e2 = 0; end
            S_ANODIC:    begin o.busy = 1; o.b_on = 1; o.c_on = 1; o.src_e1 = 1;
                               o.snk_e1 = 0; o.leak_b = (dka != 4'd0); end
            S_BAL_WAIT:  begin o.busy = 1; o.c_on = 1; o.src_dump = 1; o.snk_e1 = 0; o.cmp_en = 1; end
            S_BAL_PULSE: begin
                // 0: both sinks; 1: source to the chosen electrode (its sink closed);
                // 2: that sink opens, 1 us of current (the count's us open loop);
                // 3: the sink closes; 4: back to rest
                o.busy = 1; o.c_on = 1; o.cmp_en = 1;
                case (n)
                    8'd0: o.src_dump = 1;
                    8'd1, 8'd3: begin o.src_e2 = d; o.src_e1 = ~d; end
                    8'd2: begin
                        o.src_e2 = d; o.src_e1 = ~d;
                        if (d) o.snk_e2 = 0; else o.snk_e1 = 0;
                    end
                    default: begin o.src_dump = 1; o.snk_e1 = 0; end
                endcase
            end
            default: ;                    // illegal state: IDLE's outputs
        endcase
        return o;
    endfunction

    ctl_t ctl_q;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) ctl_q <= decode(S_IDLE, 8'd0, 1'b0, 6'd0, 4'd0, 4'd0);
        else        ctl_q <= decode(state_d, cnt_d, dir_d, code_r, decay_r, decaya_r);
    end

    assign busy     = ctl_q.busy;
    assign dac_en   = ctl_q.dac_en;
    assign dac_d    = ctl_q.dac_d;
    assign rep      = ctl_q.rep;
    assign a_on     = ctl_q.a_on;
    assign b_on     = ctl_q.b_on;
    assign c_on     = ctl_q.c_on;
    assign leak_a   = ctl_q.leak_a;
    assign leak_b   = ctl_q.leak_b;
    assign src_e1   = ctl_q.src_e1;
    assign src_e2   = ctl_q.src_e2;
    assign src_dump = ctl_q.src_dump;
    assign snk_e1   = ctl_q.snk_e1;
    assign snk_e2   = ctl_q.snk_e2;
    assign cmp_en   = ctl_q.cmp_en;
    assign pre      = ctl_q.pre;
    // the registers that the blocks see
    assign zero     = zero_r;
    assign reg_sel  = reg_r;
    assign decay_q  = decq_r;
    assign rng_q    = rngq_r;
endmodule
