`timescale 1ns/1ps
module sram256_model (
    input  real         VDD,
    input  logic        CLK,
    input  logic        EN,
    input  logic        RSTN,
    input  logic [3:0]  A,
    input  logic        WE,
    input  logic        RE,
    input  logic [15:0] D,
    output logic [15:0] Q,
    output logic        READY
);
    // parameter file: one "key value" a line, '#' starts a comment
    localparam int KEYS = 21;
    string key_name [KEYS] = '{
        "vdd_v", "lsb_v", "vref_top_drop_v", "tau_vref_ns",
        "dv_r1_v", "dv_r0_v", "sarep_offset_v",
        "dv_col1_v", "dv_col0_v", "sa_offset_v",
        "t_clk_in_ns", "t_rd_far_ns", "t_develop_ns",
        "t_sense_1_ns", "t_sense_0_ns", "t_qbuf_1_ns", "t_qbuf_0_ns",
        "leak_cell_na", "leak_column_na", "leak_periphery_standby_ua", "leak_periphery_active_ua"};

    real key_value [KEYS];
    bit  key_seen  [KEYS];

    real vdd_v, lsb_v, vref_top_drop_v, tau_vref_ns;
    real dv_r1_v, dv_r0_v, sarep_offset_v;
    real dv_col1_v, dv_col0_v, sa_offset_v;
    real t_clk_in_ns, t_rd_far_ns, t_develop_ns;
    real t_sense_1_ns, t_sense_0_ns, t_qbuf_1_ns, t_qbuf_0_ns;
    real leak_cell_na, leak_column_na, leak_periphery_standby_ua, leak_periphery_active_ua;
    bit  params_loaded = 1'b0;

    function automatic int key_index(input string name);
        key_index = -1;
        for (int k = 0; k < KEYS; k++)
            if (key_name[k] == name) key_index = k;
    endfunction

    function automatic string strip_comment(input string line);
        strip_comment = line;
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#") begin
                strip_comment = line.substr(0, i - 1);
                break;
            end
    endfunction

    task automatic read_params;
        string path, line, key, extra;
        real   value;
        int    fd, fields, k, number;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "sram256_model: no +params=PATH given");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "sram256_model: cannot open parameter file %s", path);
        number = 0;
        while ($fgets(line, fd) > 0) begin
            number++;
            line = strip_comment(line);
            key = "";
            extra = "";
            fields = $sscanf(line, "%s %f %s", key, value, extra);
            if (fields <= 0)
                continue;
            if (fields != 2)
                $fatal(1, "sram256_model: %s line %0d: not \"key value\": %s", path, number, line);
            k = key_index(key);
            if (k < 0)
                $fatal(1, "sram256_model: %s line %0d: unknown key %s", path, number, key);
            if (key_seen[k])
                $fatal(1, "sram256_model: %s line %0d: key %s given twice", path, number, key);
            key_value[k] = value;
            key_seen[k] = 1'b1;
        end
        $fclose(fd);
        for (k = 0; k < KEYS; k++)
            if (!key_seen[k])
                $fatal(1, "sram256_model: %s: missing key %s", path, key_name[k]);

        vdd_v                     = key_value[key_index("vdd_v")];
        lsb_v                     = key_value[key_index("lsb_v")];
        vref_top_drop_v           = key_value[key_index("vref_top_drop_v")];
        tau_vref_ns               = key_value[key_index("tau_vref_ns")];
        dv_r1_v                   = key_value[key_index("dv_r1_v")];
        dv_r0_v                   = key_value[key_index("dv_r0_v")];
        sarep_offset_v            = key_value[key_index("sarep_offset_v")];
        dv_col1_v                 = key_value[key_index("dv_col1_v")];
        dv_col0_v                 = key_value[key_index("dv_col0_v")];
        sa_offset_v               = key_value[key_index("sa_offset_v")];
        t_clk_in_ns               = key_value[key_index("t_clk_in_ns")];
        t_rd_far_ns               = key_value[key_index("t_rd_far_ns")];
        t_develop_ns              = key_value[key_index("t_develop_ns")];
        t_sense_1_ns              = key_value[key_index("t_sense_1_ns")];
        t_sense_0_ns              = key_value[key_index("t_sense_0_ns")];
        t_qbuf_1_ns               = key_value[key_index("t_qbuf_1_ns")];
        t_qbuf_0_ns               = key_value[key_index("t_qbuf_0_ns")];
        leak_cell_na              = key_value[key_index("leak_cell_na")];
        leak_column_na            = key_value[key_index("leak_column_na")];
        leak_periphery_standby_ua = key_value[key_index("leak_periphery_standby_ua")];
        leak_periphery_active_ua  = key_value[key_index("leak_periphery_active_ua")];
        if (vdd_v <= 0.0 || lsb_v <= 0.0 || tau_vref_ns <= 0.0)
            $fatal(1, "sram256_model: %s: vdd_v, lsb_v and tau_vref_ns must be positive", path);
        params_loaded = 1'b1;
    endtask

    initial read_params;

    // calibration logic, the product's own
    logic       sa_rep = 1'bx;
    logic       rdr1, rdr0, cal_ready;
    logic [3:0] trim;

    sram256_cal cal (.CLK(CLK), .RSTN(RSTN), .EN(EN), .SA_REP(sa_rep),
                     .RDR1(rdr1), .RDR0(rdr0), .TRIM(trim), .READY(cal_ready));

    assign READY = cal_ready;

    // supply: levels measured at vdd_v scale with VDD, as the ladder and the timing replica do
    function automatic real scaled(input real level_v);
        scaled = level_v * VDD / vdd_v;
    endfunction

    // ladder tap k, and VREF settling through the mux after TRIM or ENL moves
    function automatic real vref_tap(input logic [3:0] k);
        vref_tap = VDD - scaled(vref_top_drop_v + (15 - k) * lsb_v);
    endfunction

    logic en_latch;
    real  vref_from, vref_target, t_vref_move;

    always @(CLK or EN)
        if (!CLK) en_latch <= EN;

    initial begin
        wait (params_loaded);
        vref_from = VDD;
        vref_target = VDD;
        t_vref_move = $realtime;
    end

    function automatic real vref_at(input real t);
        vref_at = vref_target + (vref_from - vref_target) * $exp(-(t - t_vref_move) / tau_vref_ns);
    endfunction

    always @(trim or en_latch) if (params_loaded) begin
        vref_from = vref_at($realtime);
        vref_target = (en_latch === 1'b1) ? vref_tap(trim) : VDD;
        t_vref_move = $realtime;
    end

    // stored array and read-bitline levels at SAE
    logic [15:0] stored [16];
    initial for (int r = 0; r < 16; r++) stored[r] = 'x;

    function automatic real rbl_level(input logic bit_value);
        rbl_level = VDD - scaled(bit_value ? dv_col1_v : dv_col0_v);
    endfunction

    function automatic logic sense(input real v_bitline, input real offset_v, input real v_ref);
        sense = (v_bitline + offset_v < v_ref);
    endfunction

    // read access: clock in, RD at the far cell, development to SAE, decision and latch, Q buffer
    real t_sae_ns, t_access_1_ns, t_access_0_ns;
    always @* begin
        t_sae_ns      = t_clk_in_ns + t_rd_far_ns + t_develop_ns;
        t_access_1_ns = t_sae_ns + t_sense_1_ns + t_qbuf_1_ns;
        t_access_0_ns = t_sae_ns + t_sense_0_ns + t_qbuf_0_ns;
    end

    // reference error of the trim: replica levels seen by the last SAR trials
    real v_r1, v_r0, ref_error_v;
    initial begin
        v_r1 = 0.0;
        v_r0 = 0.0;
        ref_error_v = 0.0;
    end
    always @(posedge cal_ready) if (params_loaded)
    begin
        ref_error_v = vref_tap(trim) - (v_r1 + v_r0) / 2.0;
        if (ref_error_v < 0.0) ref_error_v = -ref_error_v;
    end

    // supply current of the present state
    real leak_standby_ua, leak_active_ua, supply_ua;
    always @* begin
        leak_standby_ua = (256 * leak_cell_na + 16 * leak_column_na) * 1e-3 + leak_periphery_standby_ua;
        leak_active_ua  = (256 * leak_cell_na + 16 * leak_column_na) * 1e-3 + leak_periphery_active_ua;
        supply_ua       = (en_latch === 1'b1) ? leak_active_ua : leak_standby_ua;
    end

    // one access a rising edge; WE with RE writes, and both are ignored while READY is low
    initial Q = 'x;

    // the 16 column SAs on their RBLs; a calibration read fires them too, with every RBL at VDD
    task automatic column_read(input logic [15:0] bits);
        logic [15:0] decided;
        real v_ref;
        #(t_sae_ns);
        if (CLK !== 1'b1) begin
            Q = 'x;
            return;
        end
        v_ref = vref_at($realtime);
        for (int i = 0; i < 16; i++)
            decided[i] = (bits[i] === 1'bx) ? 1'bx : sense(rbl_level(bits[i]), sa_offset_v, v_ref);
        if (t_sense_1_ns + t_qbuf_1_ns <= t_sense_0_ns + t_qbuf_0_ns) begin
            #(t_sense_1_ns + t_qbuf_1_ns);
            for (int i = 0; i < 16; i++) if (decided[i] !== 1'b0) Q[i] = decided[i];
            #(t_sense_0_ns + t_qbuf_0_ns - t_sense_1_ns - t_qbuf_1_ns);
            for (int i = 0; i < 16; i++) if (decided[i] === 1'b0) Q[i] = 1'b0;
        end else begin
            #(t_sense_0_ns + t_qbuf_0_ns);
            for (int i = 0; i < 16; i++) if (decided[i] === 1'b0) Q[i] = 1'b0;
            #(t_sense_1_ns + t_qbuf_1_ns - t_sense_0_ns - t_qbuf_0_ns);
            for (int i = 0; i < 16; i++) if (decided[i] !== 1'b0) Q[i] = decided[i];
        end
    endtask

    task automatic replica_read(input logic row_r1);
        real v_rep;
        logic decided;
        #(t_sae_ns);
        if (CLK !== 1'b1) begin
            sa_rep = 1'bx;
            return;
        end
        v_rep = VDD - scaled(row_r1 ? dv_r1_v : dv_r0_v);
        if (row_r1) v_r1 = v_rep;
        else        v_r0 = v_rep;
        decided = sense(v_rep, sarep_offset_v, vref_at($realtime));
        #(decided ? t_sense_1_ns : t_sense_0_ns);
        sa_rep = decided;
    endtask

    always @(posedge CLK) if (params_loaded && en_latch === 1'b1) begin
        if (WE === 1'b1 && READY === 1'b1)
            stored[A] = D;
        else if (RE === 1'b1 && READY === 1'b1)
            fork column_read(stored[A]); join_none
        else if (rdr1 === 1'b1 || rdr0 === 1'b1)
            fork replica_read(rdr1); column_read(16'h0000); join_none
    end
endmodule
