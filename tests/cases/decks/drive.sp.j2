* moat-watch test deck: drive current of PMOS fins at one gate and drain voltage each
.include {{ card }}
{{ models }}
.option reltol={{ options.reltol }} abstol={{ options.abstol }} method={{ options.method }}
.temp {{ temp }}

Vs s 0 {{ vdd }}
{%- for device in devices %}
Vg{{ loop.index0 }} g{{ loop.index0 }} 0 {{ device.gate }}
Vd{{ loop.index0 }} d{{ loop.index0 }} 0 {{ device.drain }}
N{{ loop.index0 }} d{{ loop.index0 }} g{{ loop.index0 }} s s {{ device.model }} l=20n nfin=1
{%- endfor %}

* Constant sources: the first time point is the operating point
.tran 1p 10p
{%- for device in devices %}
.measure tran i_{{ loop.index0 }} find i(Vd{{ loop.index0 }}) at=5p
{%- endfor %}
.end
