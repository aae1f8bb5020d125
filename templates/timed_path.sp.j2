* egris timed path: {{ path }} at {{ corner }}
.lib "{{ model_library }}" {{ process }}
{% for netlist in netlists %}
.include "{{ netlist }}"
{% endfor %}
.temp {{ temp }}
.option gmin={{ gmin }} method=gear

* supplies
{% for supply in supplies %}
v_{{ supply.name }} {{ supply.name }} 0 {{ supply.volts }}
{% endfor %}

* one rising and one falling ramp of the input slew, each followed by time for the chain to settle
v_in in 0 pwl(0 0 {{ t_rise }} 0 {{ t_rise_end }} {{ v_high }} {{ t_fall }} {{ v_high }} {{ t_fall_end }} 0)

{% for line in instances %}
{{ line }}
{% endfor %}
c_load out 0 {{ load }}

.control
set num_threads=1
set noaskquit
tran {{ step }} {{ tstop }} 0 {{ step }}
{% for net in nets %}
* {{ net.name }}
let above = v({{ net.name }}) gt {{ net.mid }}
let count = length(above)
let crossings_{{ loop.index }} = mean(abs(above[1,count - 1] - above[0,count - 2])) * (count - 1)
meas tran t_first_{{ loop.index }} when v({{ net.name }})={{ net.mid }} cross=1
meas tran t_second_{{ loop.index }} when v({{ net.name }})={{ net.mid }} cross=2
meas tran v_between_{{ loop.index }} find v({{ net.name }}) at={{ t_fall }}
let v_start_{{ loop.index }} = v({{ net.name }})[0]
let v_end_{{ loop.index }} = v({{ net.name }})[count - 1]
* echo prints six digits, so each crossing is printed from the start of its own input edge
let after_rise_{{ loop.index }} = t_first_{{ loop.index }} - {{ t_rise }}
let after_fall_{{ loop.index }} = t_second_{{ loop.index }} - {{ t_fall }}
echo "EGRIS net {{ net.name }} $&crossings_{{ loop.index }} $&after_rise_{{ loop.index }} $&after_fall_{{ loop.index }} $&v_start_{{ loop.index }} $&v_between_{{ loop.index }} $&v_end_{{ loop.index }}"
{% endfor %}
echo "EGRIS end"
.endc
.end
