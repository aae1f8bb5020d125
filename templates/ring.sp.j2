* egris ring session: {{ cell }} at {{ corner }}
.lib "{{ model_library }}" {{ process }}
{% for path in netlists %}
.include "{{ path }}"
{% endfor %}
.temp {{ temp }}
.option gmin={{ gmin }} {{ options }}

* supplies; KAPWR and LOWLVPWR sit at VPWR
v_vpwr vpwr 0 {{ vdd }}

* the ring starts on the enable's rising edge
v_en en 0 pwl(0 0 {{ t_enable }} 0 {{ t_enable_end }} {{ vdd }})

* selects, Mux1's and Mux2's of a stage always opposite
{% for stage in stages %}
v_sel{{ stage.number }} sel{{ stage.number }} 0 0
v_selb{{ stage.number }} selb{{ stage.number }} 0 {{ vdd }}
{% endfor %}

* enable gate, closing the ring from the last stage's output
{{ gate }}

{% for stage in stages %}
* stage {{ stage.number }}
{{ stage.cut }}
{{ stage.mux1 }}
{{ stage.inv2 }}
{{ stage.inv3 }}
{{ stage.mux2 }}
{{ stage.inv4 }}
{{ stage.inv5 }}

{% endfor %}
.control
set num_threads=1
set noaskquit

let guess = {{ first_guess }}
let vmid = {{ vmid }}
{% for config in configurations %}
{% set number = loop.index0 %}
* configuration {{ number }}: stages {{ config.bypassed | join(" ") if config.bypassed else "none" }} bypassed
{% for stage in stages %}
alter v_sel{{ stage.number }} dc = {{ vdd if stage.number in config.bypassed else 0 }}
alter v_selb{{ stage.number }} dc = {{ 0 if stage.number in config.bypassed else vdd }}
{% endfor %}
{% if config.guess %}
let guess = {{ config.guess }}
{% endif %}
* a whole count of maximum steps: at ff_n40C_1v95 a run of isobufsrc_1 ending at 14.245 ns stopped with
* 'timestep too small' on its last point, and the same run ending at 14.25 ns did not
let tstop = ceil(({{ t_enable }} + {{ cycles_run }} * guess) / {{ max_step }}) * {{ max_step }}
let tries = 0
let done = 0
let simulated = 0
while done = 0
  tran {{ max_step }} $&tstop 0 {{ max_step }}
  let simulated = simulated + tstop
  let above = v(in1) gt vmid
  let count = length(above)
  let rises = mean((above[1,count - 1] - above[0,count - 2]) gt 0) * (count - 1)
* the count comes from a mean, so it is compared with half a crossing to spare
  if rises > {{ last_rise }} - 0.5
    let done = 1
  else
    if tries >= {{ max_extensions }}
      let done = 2
    else
* too few cycles, so the run starts again half as long again
      let tstop = ceil(tstop * 1.5 / {{ max_step }}) * {{ max_step }}
      let tries = tries + 1
      destroy all
    end
  end
end
if done = 2
  echo "EGRIS fail {{ number }} rises=$&rises tstop=$&tstop"
else
  meas tran t_first when v(in1)=$&vmid rise={{ first_rise }}
  meas tran t_last when v(in1)=$&vmid rise={{ last_rise }}
  let period = (t_last - t_first) / {{ measured }}
  let guess = period
  echo "EGRIS ring {{ number }} $&period $&t_first $&t_last $&simulated $&tries"
{% for rise in measured_rises %}
  meas tran t_in1_rise_{{ loop.index }} when v(in1)=$&vmid rise={{ rise }}
{% endfor %}
  echo "EGRIS cross {{ number }} in1 rise{% for rise in measured_rises %} $&t_in1_rise_{{ loop.index }}{% endfor %}"
{% for node in nodes %}
{% for edge in ["rise", "fall"] %}
{% if not (node == "in1" and edge == "rise") %}
{% for count in range(1, measured + 1) %}
  meas tran t_{{ node }}_{{ edge }}_{{ count }} when v({{ node }})=$&vmid {{ edge }}={{ count }} td=$&t_first
{% endfor %}
  echo "EGRIS cross {{ number }} {{ node }} {{ edge }}{% for count in range(1, measured + 1) %} $&t_{{ node }}_{{ edge }}_{{ count }}{% endfor %}"
{% endif %}
{% endfor %}
{% endfor %}
end
destroy all
{% endfor %}
echo "EGRIS end"
.endc
.end
