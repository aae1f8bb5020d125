* egris power check: {{ cell }} at {{ corner }}
.lib "{{ model_library }}" {{ process }}
.include "{{ netlist }}"
.temp {{ temp }}
.option gmin={{ gmin }} method=gear

* supplies
{% for supply in supplies %}
v_{{ supply.name }} {{ supply.name }} 0 {{ supply.volts }}
{% endfor %}

* inputs
v_{{ toggle }} {{ toggle }} 0 pulse(0 {{ high }} {{ delay }} {{ rise }} {{ fall }} {{ width }} {{ period }})
{% for pin in held_low %}
v_{{ pin }} {{ pin }} 0 0
{% endfor %}

xdut {{ ports | join(" ") }} {{ cell }}
c_load {{ output }} 0 {{ load }}

.control
set num_threads=1
set noaskquit
tran {{ step }} {{ stop }} 0 {{ step }}
let p_all = 0 {% for supply in drawing %} - {{ supply.volts }} * i(v_{{ supply.name }}){% endfor %}

meas tran p_mean avg p_all from={{ start }} to={{ stop }}
meas tran v_start find v({{ output }}) at={{ start }}
meas tran v_stop find v({{ output }}) at={{ stop }}
meas tran v_high max v({{ output }}) from={{ start }} to={{ stop }}
echo "EGRIS power $&p_mean $&v_start $&v_stop $&v_high"
echo "EGRIS end"
.endc
.end
