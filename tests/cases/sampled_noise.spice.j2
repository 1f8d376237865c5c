* sampled_noise: noise at vout of the charge Seq traps between x and y

* ----------------------------------------------------------------------------
* Supply and reset level
* ----------------------------------------------------------------------------
vdd   vdd 0  {vdd}
vr    vr  0  {{ bank.reset_level_v }}

* ----------------------------------------------------------------------------
* Bank as Seq opens
* ----------------------------------------------------------------------------
* S2 and S2' are open while S1, Seq and S1' still conduct, and vin comes
* through its 1 kohm source. A noiseless 100 Mohm bleed from x and y to vr
* sets the floating island for the operating point, and its pole lies far
* below the band integrated.
*
* A switch given in ohms is placed as a resistor, and a capacitance of
* 0 pF is left out.
{% set s1 = bank.switches.s1 %}
{% set cx = bank.x_parasitic_pf %}
{% set f = (bank.ch_pf + cx) / bank.ch_pf %}
{% for name, level in levels %}

* vin at {{ level }} V
vin_{{ name }}   vin_{{ name }} 0 dc {{ level }} ac 1
rsrc_{{ name }}  vin_{{ name }} s_{{ name }} 1k
{% if s1.ohm is defined %}
rs1_{{ name }}   s_{{ name }} a_{{ name }} {{ s1.ohm }}
{% else %}
es1_{{ name }}   g_{{ name }} s_{{ name }} vdd 0 1
xns1_{{ name }}  a_{{ name }} g_{{ name }} s_{{ name }} 0 {{ s1.n.model }} w={{ s1.n.w }} l={{ s1.n.l }} nf={{ s1.n.nf }}
{% endif %}
{% if bank.a_parasitic_pf > 0 %}
ca_{{ name }}    a_{{ name }} 0 {{ bank.a_parasitic_pf }}p
{% endif %}
ch_{{ name }}    a_{{ name }} x_{{ name }} {{ bank.ch_pf }}p
{% if bank.x_parasitic_pf > 0 %}
cx_{{ name }}    x_{{ name }} 0 {{ bank.x_parasitic_pf }}p
{% endif %}
rbx_{{ name }}   x_{{ name }} vr 100meg noisy=0
{% if bank.switches.seq.ohm is defined %}
rseq_{{ name }}  x_{{ name }} y_{{ name }} {{ bank.switches.seq.ohm }}
{% else %}
{{ cmos("seq_" ~ name, "seq", "x_" ~ name, "y_" ~ name) }}
{% endif %}
{% if bank.x_parasitic_pf > 0 %}
cy_{{ name }}    y_{{ name }} 0 {{ bank.x_parasitic_pf }}p
{% endif %}
rby_{{ name }}   y_{{ name }} vr 100meg noisy=0
chp_{{ name }}   y_{{ name }} b_{{ name }} {{ bank.ch_prime_pf }}p
{% if bank.a_parasitic_pf > 0 %}
cb_{{ name }}    b_{{ name }} 0 {{ bank.a_parasitic_pf }}p
{% endif %}
{% if bank.switches.s1_prime.ohm is defined %}
rs1p_{{ name }}  b_{{ name }} 0 {{ bank.switches.s1_prime.ohm }}
{% else %}
{{ nmos("s1p_" ~ name, "s1_prime", "b_" ~ name, "0") }}
{% endif %}

* The charges qx and qy of the islands x and y, with Cx on each, are read
* through their capacitors. Once the hold loop holds x at y they move vout
* by -qx/CH + qy (CH + Cx)/(CH (CH' + Cx)), which is formed here without
* noise. Seq's own junctions are left out of the charges.
eqx1_{{ name }}  qx1_{{ name }} 0 x_{{ name }} a_{{ name }} 1
eqx_{{ name }}   qx_{{ name }} qx1_{{ name }} x_{{ name }} 0 {{ cx / bank.ch_pf }}
eqy1_{{ name }}  qy1_{{ name }} 0 y_{{ name }} b_{{ name }} {{ bank.ch_prime_pf * f / (bank.ch_prime_pf + cx) }}
eqy_{{ name }}   qy_{{ name }} qy1_{{ name }} y_{{ name }} 0 {{ cx * f / (bank.ch_prime_pf + cx) }}
esum_{{ name }}  sum_{{ name }} qy_{{ name }} qx_{{ name }} 0 -1
{% endfor %}

.control
set num_threads=1
op
{% for name, level in levels %}
let drift = abs(v(x_{{ name }}) - {{ bank.reset_level_v }}) + abs(v(y_{{ name }}) - {{ bank.reset_level_v }})
if drift > 1m
  echo "error: x or y sits more than 1 mV from vr at vin {{ level }} V"
end
{% endfor %}

* The band runs from far above the bleed's pole to far above every pole of
* the bank, so the integral holds the whole kT/C noise.
{% for name, level in levels %}
noise v(sum_{{ name }}) vin_{{ name }} dec 30 1k 1t
let total = 1e6 * onoise_total
echo "noise_uv = $&total"
{% endfor %}
.endc

.end
