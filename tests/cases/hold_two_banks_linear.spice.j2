* hold_two_banks_linear: hold error of every level of a sequence, ideal switches
{% set tick = 156.25 %}
{% set period = 32 * tick %}
{% set stop = (levels | length + 1) * period %}

* ----------------------------------------------------------------------------
* Supply, reset level and input
* ----------------------------------------------------------------------------
* The input takes one level a period. Bank A tracks in the even periods and
* holds in the odd ones, and bank B one period later, so the sample of
* period k is held through period k + 1.
vdd    vdd  0  {vdd}
vr     vr   0  {{ reset_level_v }}
vin    vin  0  pwl(0 {{ levels[0] }}
{%- for level in levels[1:] %} {{ loop.index * period - 1 }}n {{ levels[loop.index - 1] }} {{ loop.index * period }}n {{ level }}{% endfor %})

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* phi1 from tick 1 to 30, phi1a to 28, Seq 5 ns after phi1a, and phi2 from
* 5 ns after the swap to the end of the hold period.
{% for side, delay in (("a", 0), ("b", period)) %}
vp1{{ side }}   phi1_{{ side }}   0  pulse(0 1 {{ delay + tick }}n 1n 1n {{ 29 * tick - 1 }}n {{ 2 * period }}n)
vp1a{{ side }}  phi1a_{{ side }}  0  pulse(0 1 {{ delay + tick }}n 1n 1n {{ 27 * tick - 1 }}n {{ 2 * period }}n)
vpeq{{ side }}  seq_{{ side }}    0  pulse(0 1 {{ delay + tick }}n 1n 1n {{ 27 * tick + 4 }}n {{ 2 * period }}n)
vp2{{ side }}   phi2_{{ side }}   0  pulse(0 1 {{ delay + period + 5 }}n 1n 1n {{ period - 7 }}n {{ 2 * period }}n)
{% endfor %}

* ----------------------------------------------------------------------------
* Two banks around the OTA
* ----------------------------------------------------------------------------
.model ideal sw(vt=0.5 vh=0 ron=100 roff=1e13)
xota   vdd 0 inp inn vout sh_ota
cl     vout 0 {{ bank.load_pf }}p
{% for side in ("a", "b") %}

s1{{ side }}    vin     a{{ side }}   phi1_{{ side }}   0  ideal
s1p{{ side }}   b{{ side }}     0     phi1_{{ side }}   0  ideal
s2{{ side }}    x{{ side }}     vr    phi1a_{{ side }}  0  ideal
s2p{{ side }}   y{{ side }}     vr    phi1a_{{ side }}  0  ideal
seq{{ side }}   x{{ side }}     y{{ side }}   seq_{{ side }}    0  ideal
s3{{ side }}    vout    a{{ side }}   phi2_{{ side }}   0  ideal
s3p{{ side }}   b{{ side }}     0     phi2_{{ side }}   0  ideal
s4{{ side }}    x{{ side }}     inn   phi2_{{ side }}   0  ideal
s4p{{ side }}   y{{ side }}     inp   phi2_{{ side }}   0  ideal
ch{{ side }}    a{{ side }}     x{{ side }}   {{ bank.ch_pf }}p
chp{{ side }}   b{{ side }}     y{{ side }}   {{ bank.ch_pf }}p
ca{{ side }}    a{{ side }}     0     {{ bank.a_parasitic_pf }}p
cb{{ side }}    b{{ side }}     0     {{ bank.a_parasitic_pf }}p
cx{{ side }}    x{{ side }}     0     {{ bank.x_parasitic_pf }}p
cy{{ side }}    y{{ side }}     0     {{ bank.x_parasitic_pf }}p
{% endfor %}

.tran 2n {{ stop }}n 0 10n

* ----------------------------------------------------------------------------
* Error at tick 31 of every hold
* ----------------------------------------------------------------------------
.control
set num_threads=1
run
{% for level in levels %}

meas tran held_{{ loop.index }} find v(vout) at={{ loop.index * period + 31 * tick }}n
let shortfall = 1e6 * (held_{{ loop.index }} - {{ level }})
echo "level_v = {{ level }}"
echo "held_error_uv = $&shortfall"
{% endfor %}
.endc

.end
