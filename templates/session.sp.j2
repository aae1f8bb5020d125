* egris {{ kind }} session: {{ cell }} at {{ corner }}
.lib "{{ model_library }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temp }}
* gear, because trapezoidal steps ring in the supply currents of a settled cell
.option gmin={{ gmin }} method=gear

* supplies
{% for supply in supplies %}
v_{{ supply.name }} {{ supply.name }} 0 {{ supply.volts }}
{% endfor %}

* inputs, each a pwl source that the control block alters
{% for pin in inputs %}
v_{{ pin }} {{ pin }} 0 pwl(0 0 1 0)
{% endfor %}

xdut {{ ports | join(" ") }} {{ cell }}
c_load {{ output }} 0 1f

* charge meters: each integrates a source's current on 1 pF with the simulator's own method,
* so the charge balances to the step, where integrating the current afterwards does not.
* the 1e12 ohm bleed carries the source's operating-point current through the window, so a
* meter reads the charge drawn above the pre-edge draw and leakage is taken out here alone
{% for meter in meters %}
b_q_{{ meter }} 0 q_{{ meter }} i=-i(v_{{ meter }})
c_q_{{ meter }} q_{{ meter }} 0 1p
r_q_{{ meter }} q_{{ meter }} 0 1e12
{% endfor %}

{% macro settle_time(block) %}
* the energy ends where the drawn current last falls through the settling threshold, not at the
* window's end, so that a slow tail past the threshold adds nothing whether or not the window was doubled
* meas prints and keeps seven digits, so each meter is read as its rise from the start of the run: read
* whole, a meter carrying 1 uA before the edge stands at 1e6 V and a 9 mV (9 fC) rise on it is lost
{% for supply in block.drawing %}
      let dq_{{ supply.name }} = v(q_{{ supply.name }}) - v(q_{{ supply.name }})[0]
{% endfor %}
      let ith = {{ settle_current_share }} * ipeak + {{ settle_current_floor }}
      let t_settle = t1
      if ipeak > ith
        let iabs = abs(idrawn)
        meas tran t_fall_settle when iabs=$&ith fall=last
        let t_settle = t_fall_settle
      end
{% endmacro %}
.control
set num_threads=1
set noaskquit
set wr_singlescale

{% for block in timing %}
* {{ block.label }}
{% for pin, level in block.side.items() %}
let side = vector(4)
let side[0] = 0
let side[1] = {{ level }}
let side[2] = 1
let side[3] = {{ level }}
alter @v_{{ pin }}[pwl] = side
{% endfor %}
* a one-element vector is a scalar that cannot be indexed, so every list has two elements at least
let slews = vector({{ [block.slews | length, 2] | max }})
{% for value in block.slews %}
let slews[{{ loop.index0 }}] = {{ value }}
{% endfor %}
let loads = vector({{ [block.loads | length, 2] | max }})
{% for value in block.loads %}
let loads[{{ loop.index0 }}] = {{ value }}
{% endfor %}
let nslew = {{ block.slews | length }}
let nload = {{ block.loads | length }}
let i = 0
while i < nslew
  let j = 0
  while j < nload
    let ramp = slews[i] * {{ block.ramp_per_slew }}
    let t0 = {{ t0 }}
    let t1 = t0 + ramp
    let edge = vector(6)
    let edge[0] = 0
    let edge[1] = {{ block.v_from }}
    let edge[2] = t0
    let edge[3] = {{ block.v_from }}
    let edge[4] = t1
    let edge[5] = {{ block.v_to }}
    alter @v_{{ block.pin }}[pwl] = edge
    alter @c_load[capacitance] = loads[j]
    let tstop = t1 + {{ window_margin }} + {{ block.settle_ohm }} * (loads[j] + {{ intrinsic_cap }}) + {{ block.slow_tail }} * ramp
    let tries = 0
    let done = 0
    let tedge = 1
    let edged = 0
* kept outside the runs' plots, which each run's destroy removes
    let t_settle = 0
{% if split %}
    let keep_vsettle = 0
    let edge_ok = 0
    let edge_runs = 0
    let tsplit = 0
    let keep_vbegin = 0
    let keep_vend = 0
    let keep_vdev = 0
    let keep_q_in = 0
    let keep_vsplit = 0
    let tfit = 0
{% for supply in block.drawing %}
    let q_tail_{{ supply.name }} = 0
{% endfor %}
{% endif %}
    while done = 0
      let tmax = tstop / {{ window_run_steps if split else steps_per_window }}
      if tmax > tedge
        let tmax = tedge
      end
      tran $&tmax $&tstop 0 $&tmax
      let vout = v({{ output }})
      let vend = vout[length(vout) - 1]
      let vbegin = vout[0]
      let isupply = {% for supply in block.drawing %}{% if not loop.first %} + {% endif %}i(v_{{ supply.name }}){% endfor %}

      let idrawn = isupply - isupply[0]
      let ipeak = vecmax(abs(idrawn))
      let iend = abs(idrawn[length(idrawn) - 1])
      let vdev = vecmax(abs(vout - vbegin))
      let settled = 0
{% if block.still %}
      if 1
{% else %}
      if abs(vend - {{ block.out_rail }}) < {{ settle_volts }}
{% endif %}
        if iend < {{ settle_current_share }} * ipeak + {{ settle_current_floor }}
          let settled = 1
        end
      end
      if settled = 1
        let done = 1
{% if not block.still and not split %}
* a slow input can give a fast output edge that a step of the window's share crosses in a few steps,
* so a point whose output edge holds fewer steps than its share is run again with the step cut to fit
        if edged = 0
          meas tran t_edge_a when v({{ output }})={{ block.v_slew_first }} {{ block.out_edge }}=1
          meas tran t_edge_b when v({{ output }})={{ block.v_slew_second }} {{ block.out_edge }}=1
          let tfit = abs(t_edge_b - t_edge_a) / {{ steps_per_edge }}
          if tfit < tmax
            let tedge = tfit
            let edged = 1
            let done = 0
            destroy all
          end
        end
{% endif %}
      else
        if tries >= {{ max_extensions }}
          let done = 2
        else
          let tstop = tstop * 2
          let tries = tries + 1
          destroy all
        end
      end
    end
    if done = 2
      echo "EGRIS fail {{ block.label }} $&i $&j unsettled vend=$&vend iend=$&iend tstop=$&tstop"
    else
{% if split %}
* the run above found the window and the settling time at a coarse step; a second run at the
* verification's step covers the input edge and the output edge, and the charge from there to the
* settling time comes from the first
{% if block.still %}
      let tsplit = t1 + {{ window_margin }}
{% else %}
      meas tran t_split_a when v({{ output }})={{ block.v_slew_first }} {{ block.out_edge }}=1
      meas tran t_split_b when v({{ output }})={{ block.v_slew_second }} {{ block.out_edge }}=1
      meas tran t_split_in when v({{ block.pin }})={{ block.v_mid_in }} {{ block.in_edge }}=1
      let tsplit = t_split_b
      if t_split_in > tsplit
        let tsplit = t_split_in
      end
      let tsplit = tsplit + {{ fine_tail }} * (t_split_b - t_split_a)
      let tfit = abs(t_split_b - t_split_a) / {{ steps_per_edge }}
* the rest of a slow input ramp needs the characterisation's step at least; where the ramp outlasts
* the output edge by more than a quarter of the window, the window is run again at that step,
* which costs fewer steps than carrying the finer run on to the end of the ramp
      if t1 - tsplit > tstop / 4
        destroy all
        let tmax = tstop / {{ characterise_steps }}
        tran $&tmax $&tstop 0 $&tmax
        let vout = v({{ output }})
        let vend = vout[length(vout) - 1]
        let vbegin = vout[0]
        let vdev = vecmax(abs(vout - vbegin))
      else
        if t1 > tsplit
          let tsplit = t1
        end
      end
      if tsplit > tstop
        let tsplit = tstop
      end
{% endif %}
      let isupply = {% for supply in block.drawing %}{% if not loop.first %} + {% endif %}i(v_{{ supply.name }}){% endfor %}

      let idrawn = isupply - isupply[0]
      let ipeak = vecmax(abs(idrawn))
{{ settle_time(block) }}* past the split, the first run's charge and output carry on from where the second run stops
      if t_settle > tsplit
        meas tran v_split find v({{ output }}) at=$&tsplit
        meas tran v_at_settle find v({{ output }}) at=$&t_settle
        let keep_vsettle = v_at_settle - v_split
{% for supply in block.drawing %}
        meas tran q_split_{{ supply.name }} find dq_{{ supply.name }} at=$&tsplit
        meas tran q_at_settle_{{ supply.name }} find dq_{{ supply.name }} at=$&t_settle
        let q_tail_{{ supply.name }} = (q_at_settle_{{ supply.name }} - q_split_{{ supply.name }}) * 1e-12
{% endfor %}
      end
      let dq_in = v(q_{{ block.pin }}) - v(q_{{ block.pin }})[0]
      meas tran q_in_begin find dq_in at=$&t0
      meas tran q_in_end find dq_in at=$&t1
      let keep_q_in = (q_in_end - q_in_begin) * -1e-12
      let keep_vbegin = vbegin
      let keep_vend = vend
      let keep_vdev = vdev
      let tmax = tstop / {{ steps_per_window }}
{% if not block.still %}
* the step is cut to fit the output edge that the window's run found, with a tenth to spare, since that
* coarser run draws the edge a few per cent longer than the finer run does
      if tfit / {{ edge_spare }} < tmax
        let tmax = tfit / {{ edge_spare }}
      end
{% endif %}
      destroy all
      tran $&tmax $&tsplit 0 $&tmax
{% if not block.still %}
* the finer run's own output edge must hold the count; where it does not, the finer run is repeated with
* the step cut to fit that edge, and a point whose edge still falls short after the last repeat fails
      while edge_ok = 0
        meas tran t_fine_a when v({{ output }})={{ block.v_slew_first }} {{ block.out_edge }}=1
        meas tran t_fine_b when v({{ output }})={{ block.v_slew_second }} {{ block.out_edge }}=1
        let fine_edge = abs(t_fine_b - t_fine_a)
        if fine_edge >= {{ steps_per_edge }} * tmax
          let edge_ok = 1
        else
          if edge_runs >= {{ edge_runs }}
            let edge_ok = 2
            echo "EGRIS fail {{ block.label }} $&i $&j edge=$&fine_edge tmax=$&tmax runs=$&edge_runs"
          else
            let tmax = fine_edge / ({{ steps_per_edge }} * {{ edge_spare }})
            let edge_runs = edge_runs + 1
            destroy all
            tran $&tmax $&tsplit 0 $&tmax
          end
        end
      end
{% endif %}
      let vout = v({{ output }})
      let vbegin = keep_vbegin
      let vend = keep_vend
      let vdev = keep_vdev
* the load's charge is taken over each run's own part of the swing, so the two runs' small
* difference in the output at the split does not enter the internal energy
{% for supply in block.drawing %}
      let dq_{{ supply.name }} = v(q_{{ supply.name }}) - v(q_{{ supply.name }})[0]
{% endfor %}
      if t_settle < tsplit
        meas tran v_head find v({{ output }}) at=$&t_settle
{% for supply in block.drawing %}
        meas tran q_head_{{ supply.name }} find dq_{{ supply.name }} at=$&t_settle
{% endfor %}
      else
        let v_head = vout[length(vout) - 1]
{% for supply in block.drawing %}
        let q_head_{{ supply.name }} = dq_{{ supply.name }}[length(vout) - 1]
{% endfor %}
      end
      let v_settle = v_head + keep_vsettle
{% for supply in block.drawing %}
      let q_settle_{{ supply.name }} = q_head_{{ supply.name }} + q_tail_{{ supply.name }} * 1e12
{% endfor %}
{% else %}
{{ settle_time(block) }}{% for supply in block.drawing %}
      meas tran q_settle_{{ supply.name }} find dq_{{ supply.name }} at=$&t_settle
{% endfor %}
      meas tran v_settle find v({{ output }}) at=$&t_settle
{% endif %}
      meas tran t_in when v({{ block.pin }})={{ block.v_mid_in }} {{ block.in_edge }}=1
{% if block.still %}
      let t_out = 0
      let t_slew_a = 0
      let t_slew_b = 0
{% else %}
      meas tran t_out when v({{ output }})={{ block.v_mid_out }} {{ block.out_edge }}=1
      meas tran t_slew_a when v({{ output }})={{ block.v_slew_first }} {{ block.out_edge }}=1
      meas tran t_slew_b when v({{ output }})={{ block.v_slew_second }} {{ block.out_edge }}=1
{% endif %}
{% for supply in block.drawing %}
      let q_{{ supply.name }} = q_settle_{{ supply.name }} * 1e-12
{% endfor %}
{% if split %}
      let q_in = keep_q_in
{% else %}
* input charge over the input's own edge only, so the Miller charge that returns later is not counted
      let dq_in = v(q_{{ block.pin }}) - v(q_{{ block.pin }})[0]
      meas tran q_in_begin find dq_in at=$&t0
      meas tran q_in_end find dq_in at=$&t1
      let q_in = (q_in_end - q_in_begin) * -1e-12
{% endif %}
      let p_begin = {% for supply in block.drawing %}{% if not loop.first %} + {% endif %}{{ supply.volts }} * i(v_{{ supply.name }})[0]{% endfor %}

      let e_supply = 0 {% for supply in block.drawing %} + {{ supply.volts }} * q_{{ supply.name }}{% endfor %}

      echo "EGRIS timing {{ block.label }} $&i $&j $&t_in $&t_out $&t_slew_a $&t_slew_b $&e_supply $&p_begin $&q_in $&vbegin $&vend $&tstop $&tries $&vdev $&t_settle $&v_settle"
    end
    destroy all
    let j = j + 1
  end
  let i = i + 1
end
{% endfor %}

{% if leakage %}
* leakage, with a current tolerance that resolves femtoamperes
option abstol={{ leakage_abstol }}
{% for state in leakage %}
{% for pin, level in state.levels.items() %}
{% if leakage_method == "op" or state["from"][pin] == level %}
let side = vector(4)
let side[0] = 0
let side[1] = {{ level }}
let side[2] = 1
let side[3] = {{ level }}
{% else %}
* the input holds the other level first and is driven into the state, which is held from then on
let side = vector(6)
let side[0] = 0
let side[1] = {{ state["from"][pin] }}
let side[2] = {{ leakage_drive }}
let side[3] = {{ state["from"][pin] }}
let side[4] = {{ leakage_drive }} + {{ leakage_step }}
let side[5] = {{ level }}
{% endif %}
alter @v_{{ pin }}[pwl] = side
{% endfor %}
alter @c_load[capacitance] = {{ leakage_load }}
{% if leakage_method == "op" %}
op
let p_leak = 0 {% for supply in supplies %} - {{ supply.volts }} * i(v_{{ supply.name }}){% endfor %}

echo "EGRIS leakage {{ state.label }} $&p_leak"
{% else %}
tran {{ leakage_step }} {{ leakage_stop }} 0 {{ leakage_step }}
let p_all = 0 {% for supply in supplies %} - {{ supply.volts }} * i(v_{{ supply.name }}){% endfor %}

meas tran p_leak avg p_all from={{ leakage_from }} to={{ leakage_stop }}
echo "EGRIS leakage {{ state.label }} $&p_leak"
{% endif %}
destroy all
{% endfor %}
{% endif %}
echo "EGRIS end"
.endc
.end
