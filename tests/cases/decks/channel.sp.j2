* moat-watch test deck: on-current of two-fin NMOS and PMOS devices, each with its own delvtrand
.include {{ card }}
.option reltol={{ options.reltol }} abstol={{ options.abstol }} method={{ options.method }}
.temp {{ temp }}

Vdd vdd 0 {{ vdd }}
{%- for device in devices %}
Vg{{ loop.index0 }} g{{ loop.index0 }} 0 {{ device.gate }}
Vd{{ loop.index0 }} d{{ loop.index0 }} 0 {{ device.drain }}
N{{ loop.index0 }} d{{ loop.index0 }} g{{ loop.index0 }} {{ device.source }} {{ device.source }} {{ device.model }} l=20n nfin=2 delvtrand={{ device.delvtrand }}
{%- endfor %}

* Constant sources: the first time point is the operating point
.tran 1p 10p
{%- for device in devices %}
.measure tran i_{{ loop.index0 }} find i(Vd{{ loop.index0 }}) at=5p
{%- endfor %}
.end
