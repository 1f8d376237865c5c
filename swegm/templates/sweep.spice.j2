* gm/ID sweep of {{ model }} at {{ process }}, {{ temperature }} C
{{ header }}
* ----------------------------------------------------------------------------
* Sources, PMOS polarity folded in by the sign
* ----------------------------------------------------------------------------
vg  g  0  0
vd  d  0  {{ sign * vds[0] }}
{% for vsb in bulks %}
vb{{ loop.index0 }}  b{{ loop.index0 }}  0  {{ -sign * vsb }}
{% endfor %}

* ----------------------------------------------------------------------------
* One device per length and body bias
* ----------------------------------------------------------------------------
{% for device in devices %}
{{ device.name }}  d  g  0  b{{ device.bulk }}  {{ model }}  w={{ width }}  l={{ device.length }}  nf=1  ad={{ diffusion.ad }}  as={{ diffusion.as }}  pd={{ diffusion.pd }}  ps={{ diffusion.ps }}
{% endfor %}

* ----------------------------------------------------------------------------
* Saved quantities
* ----------------------------------------------------------------------------
.save v(g) v(d)
{% for device in devices %}
.save{% for name in saved %} @m.{{ device.name }}.m{{ model }}[{{ name }}]{% endfor %}

{% endfor %}

.dc vg 0 {{ sign * vgs[-1] }} {{ sign * vgs_step }} vd {{ sign * vds[0] }} {{ sign * vds[-1] }} {{ sign * vds_step }}
.end
