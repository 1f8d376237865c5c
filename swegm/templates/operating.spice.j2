* operating points of {{ model }} at {{ process }}, {{ temperature }} C
{{ header }}
{% for point in points %}
* ----------------------------------------------------------------------------
* Point {{ loop.index0 }}: L {{ point.l }} um, VGS {{ point.vgs }} V, VDS {{ point.vds }} V, VSB {{ point.vsb }} V
* ----------------------------------------------------------------------------
vg{{ loop.index0 }}  g{{ loop.index0 }}  0  dc {{ sign * point.vgs }} ac 1
vd{{ loop.index0 }}  d{{ loop.index0 }}  0  dc {{ sign * point.vds }}
vb{{ loop.index0 }}  b{{ loop.index0 }}  0  dc {{ -sign * point.vsb }}
xm{{ loop.index0 }}  d{{ loop.index0 }}  g{{ loop.index0 }}  0  b{{ loop.index0 }}  {{ model }}  w={{ width }}  l={{ point.l }}  nf=1  ad={{ diffusion.ad }}  as={{ diffusion.as }}  pd={{ diffusion.pd }}  ps={{ diffusion.ps }}

{% endfor %}
.control
op
{% for point in points %}
let id_{{ loop.index0 }} = @m.xm{{ loop.index0 }}.m{{ model }}[id]
let gm_{{ loop.index0 }} = @m.xm{{ loop.index0 }}.m{{ model }}[gm]
let gds_{{ loop.index0 }} = @m.xm{{ loop.index0 }}.m{{ model }}[gds]
let gmb_{{ loop.index0 }} = @m.xm{{ loop.index0 }}.m{{ model }}[gmbs]
print id_{{ loop.index0 }} gm_{{ loop.index0 }} gds_{{ loop.index0 }} gmb_{{ loop.index0 }}
{% endfor %}

* gate capacitance from the AC gate current at 1 kHz
ac lin 1 1k 1k
{% for point in points %}
let cgg_{{ loop.index0 }} = -imag(i(vg{{ loop.index0 }}))/(2*pi*1k)
print cgg_{{ loop.index0 }}
{% endfor %}
.endc
.end
