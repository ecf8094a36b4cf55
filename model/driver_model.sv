// Tayreceiverdriver real-number model
`timescale 1ns / 1ps

package driver_model_pkg;

    localparam real STEP_S = 1.0e-9;
    localparam real VCM_V = 0.6;

    // The kit's body diodes carry a few mA at about this drop
    localparam real BODY_DIODE_V = 0.6;

    localparam int PARAMETER_COUNT = 31;
    string parameter_names[PARAMETER_COUNT] = '{
        "vdd_v", "vmid_v",
        "carrier_frequency_hz", "carrier_top_v", "carrier_bottom_v",
        "comparator_hysteresis_v", "comparator_delay_s",
        "ota_gm_s", "ota_cout_f", "ota_out_min_v", "ota_out_max_v",
        "ota_rout_150mv_ohm", "ota_rout_225mv_ohm", "ota_rout_300mv_ohm",
        "ota_rout_375mv_ohm", "ota_rout_450mv_ohm",
        "ota_offset_p_v", "ota_offset_n_v", "trim_step_v",
        "r_in_ohm", "r_f_ohm", "r_half_ohm", "c_int_f",
        "gate_delay_s", "dead_time_s", "bridge_ron_p_ohm", "bridge_ron_n_ohm",
        "switching_energy_j", "quiescent_power_w",
        "load_r_ohm", "load_l_h"
    };

    real parameter_values[PARAMETER_COUNT];

    // Parameters as the blocks read them
    real vdd_v, vmid_v;
    real carrier_frequency_hz, carrier_top_v, carrier_bottom_v;
    real comparator_hysteresis_v, comparator_delay_s;
    real ota_gm_s, ota_cout_f, ota_out_min_v, ota_out_max_v;
    real ota_rout_150mv_ohm, ota_rout_225mv_ohm, ota_rout_300mv_ohm;
    real ota_rout_375mv_ohm, ota_rout_450mv_ohm;
    real ota_offset_p_v, ota_offset_n_v, trim_step_v;
    real r_in_ohm, r_f_ohm, r_half_ohm, c_int_f;
    real gate_delay_s, dead_time_s, bridge_ron_p_ohm, bridge_ron_n_ohm;
    real switching_energy_j, quiescent_power_w;
    real load_r_ohm, load_l_h;

    function automatic bit is_space(input byte character);
        return character == " " || character == 8'h09 || character == 8'h0d
               || character == 8'h0a;
    endfunction

    function automatic bit is_digit(input byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic string trim(input string text);
        int first;
        int last;
        first = 0;
        last = text.len() - 1;
        while (first <= last && is_space(text[first]))
            first++;
        while (last >= first && is_space(text[last]))
            last--;
        if (first > last)
            return "";
        return text.substr(first, last);
    endfunction

    // Accept a plain decimal number with an optional exponent and nothing else
    // atoreal() reads "3.5x" as 3.5, so every value goes through this first.
    function automatic bit is_number(input string text);
        int position;
        int digits;
        position = 0;
        digits = 0;
        if (position < text.len() && (text[position] == "+" || text[position] == "-"))
            position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            digits = 0;
            if (position < text.len() && (text[position] == "+" || text[position] == "-"))
                position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return position == text.len();
    endfunction

    function automatic int parameter_index(input string name);
        for (int index = 0; index < PARAMETER_COUNT; index++)
            if (parameter_names[index] == name)
                return index;
        return -1;
    endfunction

    function automatic real lookup(input string name);
        return parameter_values[parameter_index(name)];
    endfunction

    // Read a parameter file of name = value lines
    task automatic load_parameters(input string path);
        int file;
        int line_number;
        int errors;
        int equals;
        int index;
        string line;
        string name;
        string value;
        bit seen[PARAMETER_COUNT];

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model: cannot open parameter file '%s'", path);
        foreach (seen[slot])
            seen[slot] = 1'b0;
        line_number = 0;
        errors = 0;

        while ($fgets(line, file) > 0) begin
            line_number++;

            // Drop the comment and blank lines
            for (int position = 0; position < line.len(); position++) begin
                if (line[position] == "#") begin
                    if (position == 0)
                        line = "";
                    else
                        line = line.substr(0, position - 1);
                    break;
                end
            end
            line = trim(line);
            if (line.len() == 0)
                continue;

            // Split at the equals sign
            equals = -1;
            for (int position = 0; position < line.len(); position++) begin
                if (line[position] == "=") begin
                    equals = position;
                    break;
                end
            end
            if (equals <= 0 || equals == line.len() - 1) begin
                $display("model: %s:%0d: expected 'name = value', found '%s'",
                         path, line_number, line);
                errors++;
                continue;
            end
            name = trim(line.substr(0, equals - 1));
            value = trim(line.substr(equals + 1, line.len() - 1));

            // Check the name and the number
            index = parameter_index(name);
            if (index < 0) begin
                $display("model: %s:%0d: unknown parameter '%s'", path, line_number, name);
                errors++;
            end else if (seen[index]) begin
                $display("model: %s:%0d: parameter '%s' is given twice", path, line_number,
                         name);
                errors++;
            end else if (!is_number(value)) begin
                $display("model: %s:%0d: value of '%s' is not a number: '%s'", path,
                         line_number, name, value);
                seen[index] = 1'b1;
                errors++;
            end else begin
                seen[index] = 1'b1;
                parameter_values[index] = value.atoreal();
            end
        end
        $fclose(file);

        foreach (seen[slot]) begin
            if (!seen[slot]) begin
                $display("model: %s: missing parameter '%s'", path, parameter_names[slot]);
                errors++;
            end
        end
        if (errors > 0)
            $fatal(1, "model: %0d error(s) in parameter file '%s'", errors, path);

        // Publish the values to the blocks
        vdd_v = lookup("vdd_v");
        vmid_v = lookup("vmid_v");
        carrier_frequency_hz = lookup("carrier_frequency_hz");
        carrier_top_v = lookup("carrier_top_v");
        carrier_bottom_v = lookup("carrier_bottom_v");
        comparator_hysteresis_v = lookup("comparator_hysteresis_v");
        comparator_delay_s = lookup("comparator_delay_s");
        ota_gm_s = lookup("ota_gm_s");
        ota_cout_f = lookup("ota_cout_f");
        ota_out_min_v = lookup("ota_out_min_v");
        ota_out_max_v = lookup("ota_out_max_v");
        ota_rout_150mv_ohm = lookup("ota_rout_150mv_ohm");
        ota_rout_225mv_ohm = lookup("ota_rout_225mv_ohm");
        ota_rout_300mv_ohm = lookup("ota_rout_300mv_ohm");
        ota_rout_375mv_ohm = lookup("ota_rout_375mv_ohm");
        ota_rout_450mv_ohm = lookup("ota_rout_450mv_ohm");
        ota_offset_p_v = lookup("ota_offset_p_v");
        ota_offset_n_v = lookup("ota_offset_n_v");
        trim_step_v = lookup("trim_step_v");
        r_in_ohm = lookup("r_in_ohm");
        r_f_ohm = lookup("r_f_ohm");
        r_half_ohm = lookup("r_half_ohm");
        c_int_f = lookup("c_int_f");
        gate_delay_s = lookup("gate_delay_s");
        dead_time_s = lookup("dead_time_s");
        bridge_ron_p_ohm = lookup("bridge_ron_p_ohm");
        bridge_ron_n_ohm = lookup("bridge_ron_n_ohm");
        switching_energy_j = lookup("switching_energy_j");
        quiescent_power_w = lookup("quiescent_power_w");
        load_r_ohm = lookup("load_r_ohm");
        load_l_h = lookup("load_l_h");
    endtask

endpackage


// Every block advances by one step on each rising edge of tick. It reads its inputs
// as they stood at now_s and leaves its outputs at now_s + STEP_S, so the blocks
// can be evaluated in any order.

module carrier (
    input  logic tick,
    input  logic cal,
    output real  v_tri
);
    import driver_model_pkg::*;

    real level;
    real slope;
    bit  rising;

    initial begin
        level = 0.0;
        rising = 1'b1;
        v_tri = 0.0;
    end

    always @(posedge tick) begin
        if (cal) begin
            // Park at vmid and start upwards at release
            level = vmid_v;
            rising = 1'b1;
        end else begin
            // dv_tri/dt = +-2 f (V_top - V_bottom), reflected at the peaks
            slope = 2.0 * carrier_frequency_hz * (carrier_top_v - carrier_bottom_v);
            level = level + (rising ? slope : -slope) * STEP_S;
            if (rising && level > carrier_top_v) begin
                level = 2.0 * carrier_top_v - level;
                rising = 1'b0;
            end else if (!rising && level < carrier_bottom_v) begin
                level = 2.0 * carrier_bottom_v - level;
                rising = 1'b1;
            end
        end
        v_tri <= level;
    end
endmodule


module integrator #(
    parameter bit NEGATIVE = 1'b0
) (
    input  logic       tick,
    input  real        v_in,
    input  real        v_pin,
    input  logic       cal,
    input  logic       rst,
    input  logic [5:0] code,
    output real        v_out,
    output real        v_g
);
    import driver_model_pkg::*;

    real out;
    real c_int_voltage;
    real virtual_ground;
    real v_os;
    real i_r;
    real i_ota;
    real h;
    int  substeps;

    // R_out interpolated between the five output levels, held beyond them
    function automatic real output_resistance(input real level);
        real position;
        int  segment;
        real table_ohm[5];
        table_ohm[0] = ota_rout_150mv_ohm;
        table_ohm[1] = ota_rout_225mv_ohm;
        table_ohm[2] = ota_rout_300mv_ohm;
        table_ohm[3] = ota_rout_375mv_ohm;
        table_ohm[4] = ota_rout_450mv_ohm;
        position = (level - 0.150) / 0.075;
        if (position <= 0.0)
            return table_ohm[0];
        if (position >= 4.0)
            return table_ohm[4];
        segment = int'($floor(position));
        return table_ohm[segment]
               + (position - segment) * (table_ohm[segment + 1] - table_ohm[segment]);
    endfunction

    function automatic real clamp(input real level);
        if (level > ota_out_max_v)
            return ota_out_max_v;
        if (level < ota_out_min_v)
            return ota_out_min_v;
        return level;
    endfunction

    initial begin
        out = 0.3;
        c_int_voltage = 0.0;
        v_out = 0.3;
        v_g = 0.3;
    end

    always @(posedge tick) begin
        // v_os = offset + trim_step (code - 32), less the half step while cal is high
        // The offset parameter is the one measured at code 32 in closed loop. The half-step
        // unit feeds the folding node of inp, so it pulls the output down during calibration.
        v_os = (NEGATIVE ? ota_offset_n_v : ota_offset_p_v) + trim_step_v * ($itor(code) - 32.0)
               - (cal ? 0.5 * trim_step_v : 0.0);

        if (cal) begin
            // Loop resistors open, v_g tied to vmid, C_int parked with no charge
            virtual_ground = vmid_v;
            c_int_voltage = 0.0;
            if (rst) begin
                out = virtual_ground;
            end else begin
                // C_out dv_out/dt = gm (v_mid + v_os - v_g) - (v_out - v_mid) / R_out(v_out)
                // The output conductance is referred to vmid, the level at which the offset
                // is measured, so v_os alone decides the direction from the reset level.
                i_ota = ota_gm_s * (vmid_v + v_os - virtual_ground)
                        - (out - vmid_v) / output_resistance(out);
                out = clamp(out + STEP_S * i_ota / ota_cout_f);
            end
        end else if (rst) begin
            // Reset switch from the output to v_g, with C_int shorted
            c_int_voltage = 0.0;
            virtual_ground = (v_in / r_in_ohm + v_pin / r_f_ohm)
                     / (1.0 / r_in_ohm + 1.0 / r_f_ohm + 1.0 / r_half_ohm);
            out = virtual_ground;
        end else begin
            // Split the step so that the OTA pole at C_out / gm stays well resolved
            substeps = int'($ceil(10.0 * STEP_S * ota_gm_s / ota_cout_f));
            if (substeps < 1)
                substeps = 1;
            h = STEP_S / substeps;
            for (int substep = 0; substep < substeps; substep++) begin
                virtual_ground = out + c_int_voltage;

                // C_int d(v_g - v_out)/dt = (v_in - v_g)/R_in + (v_pin - v_g)/R_f - v_g/(R_f/2)
                i_r = (v_in - virtual_ground) / r_in_ohm + (v_pin - virtual_ground) / r_f_ohm
                      - virtual_ground / r_half_ohm;

                // C_out dv_out/dt = gm (v_mid + v_os - v_g) - (v_out - v_mid)/R_out(v_out) - C_int d(v_out - v_g)/dt
                i_ota = ota_gm_s * (vmid_v + v_os - virtual_ground)
                        - (out - vmid_v) / output_resistance(out);
                c_int_voltage = c_int_voltage + h * i_r / c_int_f;
                out = clamp(out + h * (i_ota + i_r) / ota_cout_f);
            end
            virtual_ground = out + c_int_voltage;
        end

        v_out <= out;
        v_g <= virtual_ground;
    end
endmodule


module pwm_comparator (
    input  logic tick,
    input  real  now_s,
    input  real  v_plus,
    input  real  v_minus,
    output logic decision,
    output real  decision_time_s
);
    import driver_model_pkg::*;

    localparam int DEPTH = 8;

    real difference;
    real previous;
    real crossing_s;
    real threshold;
    bit  state;
    int  pending;
    real pending_time[DEPTH];
    bit  pending_level[DEPTH];

    initial begin
        previous = 0.0;
        state = 1'b0;
        pending = 0;
        decision = 1'b0;
        decision_time_s = 0.0;
    end

    always @(posedge tick) begin
        // Toggle when v_plus - v_minus leaves +-H/2
        difference = v_plus - v_minus;
        threshold = state ? -0.5 * comparator_hysteresis_v : 0.5 * comparator_hysteresis_v;
        if ((!state && difference > threshold) || (state && difference < threshold)) begin
            // Interpolate the crossing inside the last step and delay it by t_d
            crossing_s = now_s - STEP_S + STEP_S * (threshold - previous) / (difference - previous);
            state = !state;
            if (pending == DEPTH)
                $fatal(1, "model: more than %0d comparator edges in flight at %g s",
                       DEPTH, now_s);
            pending_time[pending] = crossing_s + comparator_delay_s;
            pending_level[pending] = state;
            pending++;
        end
        previous = difference;

        // Deliver the edges that fall inside the next step
        while (pending > 0 && pending_time[0] <= now_s + STEP_S) begin
            decision <= pending_level[0];
            decision_time_s <= pending_time[0];
            for (int slot = 1; slot < pending; slot++) begin
                pending_time[slot - 1] = pending_time[slot];
                pending_level[slot - 1] = pending_level[slot];
            end
            pending--;
        end
    end
endmodule


module bridge_leg (
    input  logic tick,
    input  real  now_s,
    input  logic decision,
    input  real  decision_time_s,
    input  logic cal,
    input  real  i_out,
    output real  v_pin,
    output real  i_supply,
    output int   edges
);
    import driver_model_pkg::*;

    localparam int DEPTH = 8;
    localparam int PMOS_OFF = 0;
    localparam int PMOS_ON = 1;
    localparam int NMOS_OFF = 2;
    localparam int NMOS_ON = 3;

    bit  pmos_on;
    bit  nmos_on;
    bit  driven;
    bit  wanted;
    bit  followed;
    real edge_s;
    int  pending;
    real pending_time[DEPTH];
    int  pending_kind[DEPTH];
    real segment_start;
    real segment_end;
    real voltage_sum;
    real current_sum;
    int  count;

    // Queue one gate event in time order
    task automatic schedule(input real at_s, input int kind);
        int slot;
        if (pending == DEPTH)
            $fatal(1, "model: more than %0d gate events in flight at %g s", DEPTH, now_s);
        slot = pending;
        while (slot > 0 && pending_time[slot - 1] > at_s) begin
            pending_time[slot] = pending_time[slot - 1];
            pending_kind[slot] = pending_kind[slot - 1];
            slot--;
        end
        pending_time[slot] = at_s;
        pending_kind[slot] = kind;
        pending++;
    endtask

    // v_pin = vdd - R_on,p i or -R_on,n i, or a diode drop beyond the rail while both are off
    function automatic real pin_voltage(input bit p_on, input bit n_on, input real current);
        if (p_on)
            return vdd_v - bridge_ron_p_ohm * current;
        if (n_on)
            return -bridge_ron_n_ohm * current;
        return current >= 0.0 ? -BODY_DIODE_V : vdd_v + BODY_DIODE_V;
    endfunction

    // Current from vdd through the PMOS or its body diode
    function automatic real supply_current(input bit p_on, input bit n_on, input real current);
        if (p_on || (!n_on && current < 0.0))
            return current;
        return 0.0;
    endfunction

    initial begin
        pmos_on = 1'b0;
        nmos_on = 1'b1;
        driven = 1'b0;
        followed = 1'b0;
        pending = 0;
        count = 0;
        v_pin = 0.0;
        i_supply = 0.0;
        edges = 0;
    end

    always @(posedge tick) begin
        // Gate driver: cal holds the low side on, otherwise the pin follows the comparator
        // A change of cal takes effect from this step, a comparator edge from its own time
        wanted = decision && !cal;
        if (wanted != driven) begin
            edge_s = decision != followed ? decision_time_s : now_s;
            // Break before make: the conducting switch opens after t_gate, the other
            // closes one dead time later
            if (wanted) begin
                schedule(edge_s + gate_delay_s, NMOS_OFF);
                schedule(edge_s + gate_delay_s + dead_time_s, PMOS_ON);
            end else begin
                schedule(edge_s + gate_delay_s, PMOS_OFF);
                schedule(edge_s + gate_delay_s + dead_time_s, NMOS_ON);
            end
            driven = wanted;
        end
        followed = decision;

        // Average the pin over the step, switching at the exact event times
        // An event that was due before this step, from a gate delay under one step,
        // takes effect at its start.
        segment_start = now_s;
        voltage_sum = 0.0;
        current_sum = 0.0;
        while (pending > 0 && pending_time[0] <= now_s + STEP_S) begin
            segment_end = pending_time[0] < now_s ? now_s : pending_time[0];
            voltage_sum += (segment_end - segment_start) * pin_voltage(pmos_on, nmos_on, i_out);
            current_sum += (segment_end - segment_start)
                           * supply_current(pmos_on, nmos_on, i_out);
            case (pending_kind[0])
                PMOS_OFF: pmos_on = 1'b0;
                PMOS_ON: begin
                    pmos_on = 1'b1;
                    count++;
                end
                NMOS_OFF: nmos_on = 1'b0;
                NMOS_ON: begin
                    nmos_on = 1'b1;
                    count++;
                end
            endcase
            segment_start = segment_end;
            for (int slot = 1; slot < pending; slot++) begin
                pending_time[slot - 1] = pending_time[slot];
                pending_kind[slot - 1] = pending_kind[slot];
            end
            pending--;
        end
        voltage_sum += (now_s + STEP_S - segment_start) * pin_voltage(pmos_on, nmos_on, i_out);
        current_sum += (now_s + STEP_S - segment_start) * supply_current(pmos_on, nmos_on, i_out);

        v_pin <= voltage_sum / STEP_S;
        i_supply <= current_sum / STEP_S;
        edges <= count;
    end
endmodule


module channel #(
    parameter bit NEGATIVE = 1'b0
) (
    input  logic       tick,
    input  real        now_s,
    input  real        v_in,
    input  real        v_tri,
    input  real        i_out,
    input  logic       cal,
    input  logic       rst,
    input  logic [5:0] code,
    output logic       cmp,
    output real        v_pin,
    output real        v_out,
    output real        i_supply,
    output int         edges
);
    real v_g;
    real decision_time_s;

    integrator #(.NEGATIVE(NEGATIVE)) integrator (
        .tick(tick), .v_in(v_in), .v_pin(v_pin), .cal(cal), .rst(rst),
        .code(code), .v_out(v_out), .v_g(v_g)
    );

    pwm_comparator comparator (
        .tick(tick), .now_s(now_s), .v_plus(v_out), .v_minus(v_tri), .decision(cmp),
        .decision_time_s(decision_time_s)
    );

    bridge_leg leg (
        .tick(tick), .now_s(now_s), .decision(cmp), .decision_time_s(decision_time_s),
        .cal(cal), .i_out(i_out), .v_pin(v_pin), .i_supply(i_supply), .edges(edges)
    );
endmodule


module receiver (
    input  logic tick,
    input  real  v_p,
    input  real  v_n,
    output real  i_load
);
    import driver_model_pkg::*;

    real current;

    initial begin
        current = 0.0;
        i_load = 0.0;
    end

    always @(posedge tick) begin
        // L di/dt = v_P - v_N - R i
        current = current + STEP_S * (v_p - v_n - load_r_ohm * current) / load_l_h;
        i_load <= current;
    end
endmodule


module supply (
    input  logic tick,
    input  real  i_bridge_p,
    input  real  i_bridge_n,
    input  int   edges_p,
    input  int   edges_n,
    output real  p_in
);
    import driver_model_pkg::*;

    int previous_edges;
    int new_edges;

    initial begin
        previous_edges = 0;
        p_in = 0.0;
    end

    always @(posedge tick) begin
        // P_in = vdd i_bridge + P_q + f_edge E_sw, with the edges of this step
        new_edges = edges_p + edges_n - previous_edges;
        previous_edges = edges_p + edges_n;
        p_in <= vdd_v * (i_bridge_p + i_bridge_n) + quiescent_power_w
                + new_edges * switching_energy_j / STEP_S;
    end
endmodule


module driver_model (
    input  logic       tick,
    input  real        now_s,
    input  real        inp,
    input  real        inn,
    input  logic       cal,
    input  logic       rst,
    input  logic [5:0] trim_p,
    input  logic [5:0] trim_n,
    output logic       cmp_p,
    output logic       cmp_n,
    output real        outp,
    output real        outn,
    output real        i_load,
    output real        p_in
);
    import driver_model_pkg::*;

    real v_tri;
    real v_out_p;
    real v_out_n;
    real i_supply_p;
    real i_supply_n;
    real i_load_n;
    int  edges_p;
    int  edges_n;

    carrier carrier (.tick(tick), .cal(cal), .v_tri(v_tri));

    // Channels, crossed so that the load follows inp - inn
    channel #(.NEGATIVE(1'b0)) channel_p (
        .tick(tick), .now_s(now_s), .v_in(inn), .v_tri(v_tri),
        .i_out(i_load), .cal(cal), .rst(rst), .code(trim_p), .cmp(cmp_p), .v_pin(outp),
        .v_out(v_out_p), .i_supply(i_supply_p), .edges(edges_p)
    );

    channel #(.NEGATIVE(1'b1)) channel_n (
        .tick(tick), .now_s(now_s), .v_in(inp), .v_tri(v_tri),
        .i_out(i_load_n), .cal(cal), .rst(rst), .code(trim_n), .cmp(cmp_n), .v_pin(outn),
        .v_out(v_out_n), .i_supply(i_supply_n), .edges(edges_n)
    );

    assign i_load_n = -i_load;

    receiver receiver (.tick(tick), .v_p(outp), .v_n(outn), .i_load(i_load));

    supply supply (
        .tick(tick), .i_bridge_p(i_supply_p), .i_bridge_n(i_supply_n), .edges_p(edges_p),
        .edges_n(edges_n), .p_in(p_in)
    );
endmodule
