// Real-number model of the converter: decoder register, 19 steered current cells and the two loaded outputs.
`timescale 1ns/1fs

// EQUATIONS
// Cell k delivers I_k + g_k (V0 - V) into the node that it is steered to, where V is that node's
// voltage. Each of outp and outn is the load R to agnd with C across it, so on each side
//
//   C dV/dt = J(t) - G V
//   J = sum over cells of s_k (I_k + g_k V0)
//   G = 1/R + sum of g_k over the cells whose conductance sits on that side
//
// with s_k the share of cell k's current on that side. A cell that changes side at edge m moves
// s_k linearly over its ramp, centred on edge m + delay, and moves g_k at the centre of the ramp.
// The delay grows with the voltage that the cell climbs, delay = delay_0 + slope (V_to - V_from),
// taken at the edge, because the switch's source node follows its drain and has to be charged.
// Between breakpoints J = J0 + b t and G is constant, so with tau = C/G the exact solution is
//
//   V(t) = (J(t) - b tau)/G + (V(0) - (J0 - b tau)/G) exp(-t/tau)
//
// and its integral over the interval is taken in closed form from the same expression.
// A code held for long enough settles on each side to
//
//   V = R sum_on (I_k + g_k V0) / (1 + R sum_on g_k)
//
// and the output is vdiff = V(outp) - V(outn).

module nansteer_model (
    input logic       clk,
    input logic [7:0] d
);

    localparam int CELLS = 19;                  // b0..b3 at 0..3, t0..t14 at 4..18
    localparam int MAX_LATENCY = 4;
    localparam int MAX_EVENTS = 3 * CELLS;      // start, centre and stop of every ramp

    // PARAMETERS
    real period, first_edge;
    int  latency;
    real rload, cload, v0;

    real current [CELLS];                       // A at v0
    real conductance [CELLS];                   // S
    real delay_to_p [CELLS], ramp_to_p [CELLS];
    real delay_to_n [CELLS], ramp_to_n [CELLS];
    real slope_to_p [CELLS], slope_to_n [CELLS];  // s/V of V(to) - V(from)

    // CELL STATE
    logic [7:0] stage [MAX_LATENCY];            // decoder pipeline, stage latency-1 drives the cells
    bit  target [CELLS];                        // side after the last move, 1 = outp
    real source [CELLS];                        // I_k + g_k V0
    real ramp_rate [CELLS];                     // A/s of the move in flight
    real rest_jp, rest_jn, rest_gp, rest_gn;    // J and G with every cell at its target

    // EVENTS OF THE CURRENT PERIOD
    typedef enum int {RAMP_START, RAMP_CENTRE, RAMP_STOP} event_kind_t;
    int          event_count;
    real         event_time [MAX_EVENTS];
    int          event_cell [MAX_EVENTS];
    event_kind_t event_kind [MAX_EVENTS];

    // TABLE OF THE CURRENT PERIOD
    // J, its slope and G on each interval between events, up to the next edge.
    int  interval_count, interval_index;
    real table_end;
    real interval_start [MAX_EVENTS + 1];
    real interval_jp [MAX_EVENTS + 1], interval_jn [MAX_EVENTS + 1];
    real interval_slope_p [MAX_EVENTS + 1], interval_slope_n [MAX_EVENTS + 1];
    real interval_gp [MAX_EVENTS + 1], interval_gn [MAX_EVENTS + 1];

    // SOLUTION
    int  edges_seen;
    real solved_time;                           // s, vp, vn and area hold up to here
    real vp, vn;
    real area;                                  // integral of vdiff from time 0, V s

    // DECODER
    function automatic bit steered_to_p(input logic [7:0] code, input int k);
        if (k < 4)
            return code[k];
        return code[7:4] > k - 4;
    endfunction

    // Icarus returns an empty string from a conditional operator on strings, so this uses if.
    function automatic string cell_name(input int k);
        if (k < 4)
            return $sformatf("b%0d", k);
        return $sformatf("t%0d", k - 4);
    endfunction

    function automatic int cell_units(input int k);
        return k < 4 ? 1 << k : 16;
    endfunction

    function automatic real edge_time(input int index);
        return first_edge + index * period;
    endfunction

    // PARAMETER CHECKS
    task automatic check_parameters();
        real spare;
        if (!(period > 0.0))
            $fatal(1, "period %.6e s must be positive", period);
        if (first_edge < 0.0)
            $fatal(1, "first_edge %.6e s must not be negative", first_edge);
        if (latency < 1 || latency > MAX_LATENCY)
            $fatal(1, "latency %0d outside 1 to %0d", latency, MAX_LATENCY);
        if (!(rload > 0.0))
            $fatal(1, "rload %.6e ohm must be positive", rload);
        if (!(cload > 0.0))
            $fatal(1, "cload %.6e F must be positive", cload);

        // Each ramp must lie between its own edge and the next one, so that a cell moves at
        // most once in a period and the table of a period is complete at its edge.
        spare = 1.0 / rload;
        for (int k = 0; k < CELLS; k++) begin
            if (!(ramp_to_p[k] > 0.0) || !(ramp_to_n[k] > 0.0))
                $fatal(1, "cell %s: ramps must be positive", cell_name(k));
            if (delay_to_p[k] < ramp_to_p[k] / 2.0 || delay_to_p[k] + ramp_to_p[k] / 2.0 > period)
                $fatal(1, "cell %s: ramp to outp leaves its clock period", cell_name(k));
            if (delay_to_n[k] < ramp_to_n[k] / 2.0 || delay_to_n[k] + ramp_to_n[k] / 2.0 > period)
                $fatal(1, "cell %s: ramp to outn leaves its clock period", cell_name(k));
            if (conductance[k] < 0.0)
                spare += conductance[k];
        end
        if (!(spare > 0.0))
            $fatal(1, "negative cell conductances outweigh the load, so a node has no stable level");
    endtask

    // STATIC LEVEL
    function automatic real static_level(input logic [7:0] code, input bit side_p);
        real current_sum, conductance_sum;
        current_sum = 0.0;
        conductance_sum = 0.0;
        for (int k = 0; k < CELLS; k++)
            if (steered_to_p(code, k) == side_p) begin
                current_sum += current[k] + conductance[k] * v0;
                conductance_sum += conductance[k];
            end
        return rload * current_sum / (1.0 + rload * conductance_sum);
    endfunction

    function automatic real static_vdiff(input logic [7:0] code);
        return static_level(code, 1'b1) - static_level(code, 1'b0);
    endfunction

    // REST LEVELS
    task automatic collect_rest();
        rest_jp = 0.0;
        rest_jn = 0.0;
        rest_gp = 1.0 / rload;
        rest_gn = 1.0 / rload;
        for (int k = 0; k < CELLS; k++)
            if (target[k]) begin
                rest_jp += source[k];
                rest_gp += conductance[k];
            end else begin
                rest_jn += source[k];
                rest_gn += conductance[k];
            end
    endtask

    // EVENTS
    task automatic add_event(input real time_point, input int k, input event_kind_t kind);
        int slot;
        slot = event_count;
        while (slot > 0 && event_time[slot - 1] > time_point) begin
            event_time[slot] = event_time[slot - 1];
            event_cell[slot] = event_cell[slot - 1];
            event_kind[slot] = event_kind[slot - 1];
            slot--;
        end
        event_time[slot] = time_point;
        event_cell[slot] = k;
        event_kind[slot] = kind;
        event_count++;
    endtask

    // Walks the events from opening to closing. J is carried along its slope, and the last
    // interval takes the rest levels so that rounding does not pile up from one period to the next.
    task automatic tabulate(input real opening, input real closing,
                            input real open_jp, input real open_jn, input real open_gp, input real open_gn);
        int  next_event, k;
        real now, next, jp, jn, slope_p, slope_n, gp, gn, sign;
        now = opening;
        jp = open_jp;
        jn = open_jn;
        gp = open_gp;
        gn = open_gn;
        slope_p = 0.0;
        slope_n = 0.0;
        interval_count = 0;
        next_event = 0;
        forever begin
            while (next_event < event_count && event_time[next_event] <= now) begin
                k = event_cell[next_event];
                sign = target[k] ? 1.0 : -1.0;
                case (event_kind[next_event])
                    RAMP_START: begin
                        slope_p += sign * ramp_rate[k];
                        slope_n -= sign * ramp_rate[k];
                    end
                    RAMP_CENTRE: begin
                        gp += sign * conductance[k];
                        gn -= sign * conductance[k];
                    end
                    RAMP_STOP: begin
                        slope_p -= sign * ramp_rate[k];
                        slope_n += sign * ramp_rate[k];
                    end
                endcase
                next_event++;
            end
            if (next_event == event_count) begin
                jp = rest_jp;
                jn = rest_jn;
                slope_p = 0.0;
                slope_n = 0.0;
                gp = rest_gp;
                gn = rest_gn;
            end

            interval_start[interval_count] = now;
            interval_jp[interval_count] = jp;
            interval_jn[interval_count] = jn;
            interval_slope_p[interval_count] = slope_p;
            interval_slope_n[interval_count] = slope_n;
            interval_gp[interval_count] = gp;
            interval_gn[interval_count] = gn;
            interval_count++;
            if (next_event == event_count)
                break;

            next = event_time[next_event];
            jp += slope_p * (next - now);
            jn += slope_n * (next - now);
            now = next;
        end
        table_end = closing;
        interval_index = 0;
    endtask

    // NODE SOLUTION
    // One side over an interval of length span with J linear from j_start to j_stop and G constant.
    task automatic solve_node(inout real v, output real integral,
                              input real j_start, input real j_stop, input real g, input real span);
        real tau, slope, lag, offset, decay;
        tau = cload / g;
        slope = (j_stop - j_start) / span;
        lag = slope * tau;
        offset = v - (j_start - lag) / g;
        decay = $exp(-span / tau);
        integral = span * ((j_start + j_stop) / 2.0 - lag) / g + offset * tau * (1.0 - decay);
        v = (j_stop - lag) / g + offset * decay;
    endtask

    // From solved_time to stop, inside the table's interval interval_index.
    task automatic solve_interval(input real stop);
        int  i;
        real jp_start, jp_stop, jn_start, jn_stop, integral_p, integral_n;
        i = interval_index;
        jp_start = interval_jp[i] + interval_slope_p[i] * (solved_time - interval_start[i]);
        jp_stop = interval_jp[i] + interval_slope_p[i] * (stop - interval_start[i]);
        jn_start = interval_jn[i] + interval_slope_n[i] * (solved_time - interval_start[i]);
        jn_stop = interval_jn[i] + interval_slope_n[i] * (stop - interval_start[i]);
        solve_node(vp, integral_p, jp_start, jp_stop, interval_gp[i], stop - solved_time);
        solve_node(vn, integral_n, jn_start, jn_stop, interval_gn[i], stop - solved_time);
        area += integral_p - integral_n;
        solved_time = stop;
    endtask

    // The solution may run ahead of the simulator up to the next edge, because no ramp starts
    // before the edge that launches it.
    task automatic advance(input real stop);
        real next;
        if (stop < solved_time)
            $fatal(1, "model asked for %.6e s, already solved to %.6e s", stop, solved_time);
        if (stop > table_end)
            $fatal(1, "model asked for %.6e s, past edge %0d that it has not seen", stop, edges_seen);
        while (solved_time < stop) begin
            while (interval_index + 1 < interval_count && interval_start[interval_index + 1] <= solved_time)
                interval_index++;
            next = stop;
            if (interval_index + 1 < interval_count && interval_start[interval_index + 1] < stop)
                next = interval_start[interval_index + 1];
            solve_interval(next);
        end
    endtask

    // START
    // Cells settled at the first code, which the pipeline also holds.
    task automatic start(input logic [7:0] code);
        for (int stage_index = 0; stage_index < MAX_LATENCY; stage_index++)
            stage[stage_index] = code;
        for (int k = 0; k < CELLS; k++) begin
            target[k] = steered_to_p(code, k);
            source[k] = current[k] + conductance[k] * v0;
        end
        collect_rest();
        vp = static_level(code, 1'b1);
        vn = static_level(code, 1'b0);
        solved_time = 0.0;
        area = 0.0;
        edges_seen = 0;
        event_count = 0;
        tabulate(0.0, edge_time(0), rest_jp, rest_jn, rest_gp, rest_gn);
    endtask

    // CLOCK EDGE
    // The pipeline stands for the decoder register and the latches, so it moves on the rising
    // edge, and the cell delays hold everything from that edge to the switch.
    always @(posedge clk) begin : clock_edge
        real now, delay, ramp, open_jp, open_jn, open_gp, open_gn;
        logic [7:0] code;
        now = edge_time(edges_seen);
        if ($realtime * 1e-9 - now > 1e-12 || now - $realtime * 1e-9 > 1e-12)
            $fatal(1, "clock edge %0d at %.6e s, expected at %.6e s", edges_seen, $realtime * 1e-9, now);
        advance(now);

        for (int stage_index = MAX_LATENCY - 1; stage_index > 0; stage_index--)
            stage[stage_index] = stage[stage_index - 1];
        stage[0] = d;
        code = stage[latency - 1];

        open_jp = rest_jp;
        open_jn = rest_jn;
        open_gp = rest_gp;
        open_gn = rest_gn;
        event_count = 0;
        for (int k = 0; k < CELLS; k++)
            if (steered_to_p(code, k) != target[k]) begin
                target[k] = !target[k];
                delay = target[k] ? delay_to_p[k] + slope_to_p[k] * (vp - vn)
                                  : delay_to_n[k] + slope_to_n[k] * (vn - vp);
                ramp = target[k] ? ramp_to_p[k] : ramp_to_n[k];
                if (delay < ramp / 2.0 || delay + ramp / 2.0 > period)
                    $fatal(1, "cell %s: its move at edge %0d leaves the clock period", cell_name(k), edges_seen);
                ramp_rate[k] = source[k] / ramp;
                add_event(now + delay - ramp / 2.0, k, RAMP_START);
                add_event(now + delay, k, RAMP_CENTRE);
                add_event(now + delay + ramp / 2.0, k, RAMP_STOP);
            end
        collect_rest();
        edges_seen++;
        tabulate(now, edge_time(edges_seen), open_jp, open_jn, open_gp, open_gn);
    end

endmodule
