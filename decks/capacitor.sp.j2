* moat-watch hand-check deck: {{ capacitance_ff }} fF node held at {{ vdd }} V
.option reltol={{ options.reltol }} abstol={{ options.abstol }} method={{ options.method }}
Cnode node 0 {{ capacitance_ff }}f
.ic v(node)={{ vdd }}

{% include "pulse.sp.j2" %}

.tran 1p {{ stop }}p 0 {{ options.maxstep_ps }}p uic
.measure tran end_0 find v(node) at={{ stop }}p
.measure tran qdel find v(qint) at={{ stop }}p
.end
