module dll_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        early,
    input  logic        late,
    input  logic        ref_seen,
    input  logic        fb_seen,
    output logic [1:0]  band,
    output logic        preset,
    output logic        search,
    output logic        cp_en,
    output logic        gear,
    output logic        line_reset,
    output logic        flag_clr,
    output logic        locked,
    output logic        cal_fail,
    output logic [6:0]  code0,
    output logic        code_load,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr
);

    localparam int PRESET_CYCLES = 2;
    localparam int SEARCH_CYCLES = 2;
    localparam int OBSERVE_CYCLES = 1;
    localparam int SYNC_STAGES = 2;
    localparam int LOCK_COUNT = 4;
    localparam int ACQUIRE_TIMEOUT = 40;
    localparam int RESTARTS = 3;
    localparam int LOSS_WINDOW = 4;
    localparam int LOSS_COUNT = 2;
    localparam int REF_LOST_CYCLES = 1;
    localparam int REARM_SAMPLES = 3;

    // trial: band, line_reset and flag_clr; gather
    localparam int TRIAL_CYCLES = OBSERVE_CYCLES + 1;
    localparam int FIRST_RESULT = TRIAL_CYCLES - 1 + SYNC_STAGES;
    localparam int SECOND_RESULT = FIRST_RESULT + TRIAL_CYCLES;
    localparam int THIRD_RESULT = SYNC_STAGES - 1;
    localparam int SLOTS = OBSERVE_CYCLES + 1;
    localparam int SAMPLE_SLOT = (OBSERVE_CYCLES + SYNC_STAGES) % SLOTS;
    localparam int TIMER_BITS = $clog2(ACQUIRE_TIMEOUT + 1);

    typedef enum logic [2:0] {
        RESET     = 3'd0,
        CALIBRATE = 3'd1,
        ACQUIRE   = 3'd2,
        LOCKED    = 3'd3,
        HOLD      = 3'd4,
        FAIL      = 3'd5
    } state_t;

    typedef enum logic [1:0] {
        RUN    = 2'd0,
        SEARCH = 2'd1,
        PRESET = 2'd2
    } step_t;

    localparam logic [3:0] CTRL_INDEX = 4'd0;
    localparam logic [3:0] STATUS_INDEX = 4'd1;
    localparam logic [3:0] CODE_FIRST = 4'd4;
    localparam logic [3:0] CODE_LAST = 4'd11;

    logic [1:0] reset_chain;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_chain <= '0;
        else        reset_chain <= {reset_chain[0], 1'b1};

    assign reset_n = reset_chain[1];

    // flag synchronisers
    logic [SYNC_STAGES-1:0] early_chain, late_chain, ref_chain, fb_chain;
    logic early_s, late_s, ref_s, fb_s;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            early_chain <= '0;
            late_chain  <= '0;
            ref_chain   <= '0;
            fb_chain    <= '0;
        end else begin
            early_chain <= {early_chain[SYNC_STAGES-2:0], early};
            late_chain  <= {late_chain[SYNC_STAGES-2:0], late};
            ref_chain   <= {ref_chain[SYNC_STAGES-2:0], ref_seen};
            fb_chain    <= {fb_chain[SYNC_STAGES-2:0], fb_seen};
        end

    assign early_s = early_chain[SYNC_STAGES-1];
    assign late_s  = late_chain[SYNC_STAGES-1];
    assign ref_s   = ref_chain[SYNC_STAGES-1];
    assign fb_s    = fb_chain[SYNC_STAGES-1];

    // apb decode
    logic       access, write;
    logic [3:0] index;
    logic [2:0] slice;
    logic       mapped, ctrl_write, status_write, restart;
    logic       enable, loss_of_lock, loss_of_ref;
    logic [6:0] codes [8];
    logic [31:0] read_data;

    assign access = psel & penable;
    assign write = access & pwrite;
    assign index = paddr[5:2];
    assign slice = 3'(index - CODE_FIRST);
    assign mapped = (paddr[1:0] == 2'd0)
                    & ((index == CTRL_INDEX) | (index == STATUS_INDEX)
                       | ((index >= CODE_FIRST) & (index <= CODE_LAST)));
    assign ctrl_write = write & mapped & (index == CTRL_INDEX);
    assign status_write = write & mapped & (index == STATUS_INDEX);
    assign restart = ctrl_write & pwdata[1];

    // sequence
    state_t state, state_next;
    step_t  step, step_next;
    logic [TIMER_BITS-1:0] timer, timer_next;
    logic [TIMER_BITS-1:0] acquire_time, acquire_time_next;
    logic [1:0] slot, slot_next;
    logic       primed, primed_next;
    logic [$clog2(LOCK_COUNT+1)-1:0] clean, clean_next;
    logic [$clog2(REARM_SAMPLES+1)-1:0] streak, streak_next;
    logic [LOSS_WINDOW-1:0] history, history_next;
    logic [$clog2(REF_LOST_CYCLES+1)-1:0] ref_low, ref_low_next;
    logic [$clog2(RESTARTS+1)-1:0] restarts, restarts_next;
    logic [1:0] band_next;
    logic       enable_next, lock_lost, ref_lost, relaunch, rearm;
    logic       enter_calibrate, enter_acquire, enter_locked, sample, observing, trial_start;
    logic [$clog2(LOSS_WINDOW+1)-1:0] flagged;

    always_comb begin
        enable_next = ctrl_write ? pwdata[0] : enable;
        state_next = state;
        step_next = step;
        timer_next = (timer == '1) ? timer : timer + 1'b1;
        acquire_time_next = (acquire_time == '1) ? acquire_time : acquire_time + 1'b1;
        slot_next = (slot == 2'(SLOTS - 1)) ? 2'd0 : slot + 2'd1;
        primed_next = primed | (slot == 2'(SLOTS - 1));
        clean_next = clean;
        streak_next = streak;
        history_next = history;
        ref_low_next = ref_low;
        restarts_next = restarts;
        band_next = band;
        lock_lost = 1'b0;
        ref_lost = 1'b0;
        relaunch = 1'b0;
        rearm = 1'b0;
        enter_calibrate = 1'b0;
        enter_acquire = 1'b0;
        enter_locked = 1'b0;
        sample = primed & (slot == 2'(SAMPLE_SLOT));
        flagged = '0;

        case (state)
            RESET: enter_calibrate = 1'b1;
            CALIBRATE:
                case (step)
                    SEARCH:
                        if (timer == TIMER_BITS'(SEARCH_CYCLES - 1)) begin
                            step_next = RUN;
                            timer_next = '0;
                        end
                    PRESET: begin
                        // the third trial's flags arrive while line_reset holds the line empty
                        if ((timer == TIMER_BITS'(THIRD_RESULT)) & (band == 2'd3))
                            band_next = early_s ? 2'd3 : 2'd2;
                        if ((timer == TIMER_BITS'(THIRD_RESULT)) & (band == 2'd0) & ~early_s) begin
                            state_next = FAIL;
                            step_next = RUN;
                        end else if (timer == TIMER_BITS'(PRESET_CYCLES - 1)) enter_acquire = 1'b1;
                    end
                    default:
                        // band 1 goes on before band 2's flags are through the synchronisers
                        if (timer == TIMER_BITS'(TRIAL_CYCLES - 1)) band_next = 2'd1;
                        else if (timer == TIMER_BITS'(FIRST_RESULT))
                            band_next = (early_s & ~late_s) ? 2'd3 : 2'd0;
                        else if (timer == TIMER_BITS'(SECOND_RESULT)) begin
                            step_next = PRESET;
                            timer_next = '0;
                            if ((band == 2'd0) & early_s) band_next = 2'd1;
                        end
                endcase
            ACQUIRE, LOCKED: begin
                if (step == PRESET) begin
                    if (timer == TIMER_BITS'(PRESET_CYCLES - 1)) enter_acquire = 1'b1;
                end else begin
                    if (sample) begin
                        if (!ref_s) begin
                            ref_low_next = ref_low + 1'b1;
                            if (ref_low == $bits(ref_low)'(REF_LOST_CYCLES - 1)) ref_lost = 1'b1;
                        end else begin
                            ref_low_next = '0;
                        end
                        history_next = {history[LOSS_WINDOW-2:0], early_s | late_s};
                        for (int i = 0; i < LOSS_WINDOW; i++) flagged = flagged + history_next[i];
                        clean_next = (early_s | late_s | ~ref_s) ? '0 : clean + 1'b1;
                        if (ref_lost) state_next = HOLD;
                        else if (ref_s & ~fb_s) relaunch = 1'b1;
                        else if (state == ACQUIRE) begin
                            if (clean_next == $bits(clean)'(LOCK_COUNT)) enter_locked = 1'b1;
                            else if (early_s | late_s) begin
                                // a lost reference edge leaves the pfd held until cp_en rises
                                rearm = streak == $bits(streak)'(REARM_SAMPLES - 1);
                                streak_next = rearm ? '0 : streak + 1'b1;
                            end else if (ref_s) streak_next = '0;
                        end else if (flagged >= $bits(flagged)'(LOSS_COUNT)) lock_lost = 1'b1;
                    end
                    if (lock_lost) enter_acquire = 1'b1;
                    if (relaunch) begin
                        state_next = ACQUIRE;
                        step_next = PRESET;
                        timer_next = '0;
                    end
                end
                // time-out from the entry to ACQUIRE, relaunches included
                if (state == ACQUIRE & ~ref_lost & ~enter_locked
                    & (acquire_time == TIMER_BITS'(ACQUIRE_TIMEOUT - 1))) begin
                    if (restarts == $bits(restarts)'(RESTARTS - 1)) begin
                        state_next = FAIL;
                        step_next = RUN;
                    end else begin
                        restarts_next = restarts + 1'b1;
                        enter_calibrate = 1'b1;
                    end
                end
            end
            HOLD:
                if (sample & ref_s) begin
                    ref_low_next = '0;
                    enter_acquire = 1'b1;
                end
            default: ;
        endcase

        if (restart) begin
            restarts_next = '0;
            enter_calibrate = 1'b1;
        end
        if (enter_calibrate) begin
            state_next = CALIBRATE;
            step_next = SEARCH;
            timer_next = '0;
            band_next = 2'd2;
            ref_low_next = '0;
        end else if (enter_acquire) begin
            state_next = ACQUIRE;
            step_next = RUN;
            timer_next = '0;
            slot_next = 2'd0;
            primed_next = 1'b0;
            clean_next = '0;
            streak_next = '0;
        end else if (enter_locked) begin
            state_next = LOCKED;
            history_next = '0;
            restarts_next = '0;
        end
        if (!enable_next) begin
            state_next = RESET;
            step_next = RUN;
            timer_next = '0;
            band_next = 2'd0;
            restarts_next = '0;
            ref_low_next = '0;
        end
        observing = ((state_next == ACQUIRE) & (step_next == RUN)) | (state_next == LOCKED)
                    | (state_next == HOLD);
        if (!observing) begin
            slot_next = 2'd0;
            primed_next = 1'b0;
        end
        if (state_next == ACQUIRE & state != ACQUIRE) acquire_time_next = '0;
        trial_start = (state_next == CALIBRATE) & (step_next == RUN)
                      & (timer_next % TIMER_BITS'(TRIAL_CYCLES) == '0);
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= RESET;
            step <= RUN;
            timer <= '0;
            acquire_time <= '0;
            slot <= '0;
            primed <= 1'b0;
            clean <= '0;
            streak <= '0;
            history <= '0;
            ref_low <= '0;
            restarts <= '0;
            band <= 2'd0;
            preset <= 1'b1;
            search <= 1'b0;
            cp_en <= 1'b0;
            gear <= 1'b0;
            line_reset <= 1'b1;
            flag_clr <= 1'b1;
            locked <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            state <= state_next;
            step <= step_next;
            timer <= timer_next;
            acquire_time <= acquire_time_next;
            slot <= slot_next;
            primed <= primed_next;
            clean <= clean_next;
            streak <= streak_next;
            history <= history_next;
            ref_low <= ref_low_next;
            restarts <= restarts_next;
            band <= band_next;
            preset <= (state_next == RESET) | (state_next == FAIL) | (step_next == PRESET);
            search <= (state_next == CALIBRATE) & (step_next != PRESET);
            cp_en <= (state_next == LOCKED)
                     | ((state_next == ACQUIRE) & (step_next == RUN) & ((timer_next != '0) | (step == PRESET))
                        & ~rearm);
            gear <= state_next == ACQUIRE;
            line_reset <= (state_next == RESET) | (step_next == PRESET) | trial_start;
            flag_clr <= (state_next == RESET) | trial_start | (observing & (slot_next == 2'd0));
            locked <= state_next == LOCKED;
            cal_fail <= state_next == FAIL;
        end

    // registers
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            enable <= 1'b1;
            loss_of_lock <= 1'b0;
            loss_of_ref <= 1'b0;
            code_load <= 1'b0;
            for (int i = 0; i < 8; i++) codes[i] <= '0;
        end else begin
            enable <= enable_next;
            loss_of_lock <= lock_lost | (loss_of_lock & ~(status_write & pwdata[1]));
            loss_of_ref <= (state != HOLD & state_next == HOLD)
                           | (loss_of_ref & ~(status_write & pwdata[2]));
            if (write & mapped & (index >= CODE_FIRST) & (index <= CODE_LAST))
                codes[slice] <= pwdata[6:0];
            if (write & mapped & (index == CODE_FIRST)) code_load <= ~code_load;
        end

    assign code0 = codes[0];

    always_comb begin
        read_data = '0;
        if (index == CTRL_INDEX) read_data[0] = enable;
        else if (index == STATUS_INDEX) begin
            read_data[0] = locked;
            read_data[1] = loss_of_lock;
            read_data[2] = loss_of_ref;
            read_data[3] = cal_fail;
            read_data[5:4] = band;
            read_data[10:8] = state;
        end else read_data[6:0] = codes[slice];
    end

    assign prdata = (psel & ~pwrite & mapped) ? read_data : '0;
    assign pready = 1'b1;
    assign pslverr = access & ~mapped;

endmodule
