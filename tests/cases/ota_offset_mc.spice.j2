* ota_offset_mc: input offset of 200 unity-gain sh_ota copies with the kit's mismatch

* ----------------------------------------------------------------------------
* Copies in unity gain
* ----------------------------------------------------------------------------
* Every copy has inp at vr, and a source from out to inn holds out near the
* middle level as CH does in the hold phase. Each copy draws its own
* mismatch. The offset is read as v(inn) - v(inp).
.option seed=1
{% set middle = dict(levels)["mid"] %}
vdd   vdd 0  {vdd}
vr    vr  0  {{ bank.reset_level_v }}
{% for copy in range(200) %}
x{{ copy }}  vdd 0 vr inn{{ copy }} out{{ copy }} sh_ota
vs{{ copy }}  inn{{ copy }} out{{ copy }} {{ "%g" | format(bank.reset_level_v - middle) }}
{% endfor %}

.control
set num_threads=1
op
{% for copy in range(200) %}
let offset = 1000 * (v(inn{{ copy }}) - v(vr))
echo "offset_mv = $&offset"
{% endfor %}
.endc

.end
