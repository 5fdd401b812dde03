* Strike: double exponential of charge q*scale into {{ strike.node }} ({{ strike.polarity }})
.param q={{ strike.charge }}
.param scale={{ strike.scale }}
.param i0={ q*scale*{{ unit_coulombs }} / ({{ strike.tau_fall }}e-12 - {{ strike.tau_rise }}e-12) }
{%- if strike.polarity == "sink" %}
Istrike {{ strike.node }} strike_ret EXP(0 {i0} {{ strike.time }}p {{ strike.tau_rise }}p {{ strike.time }}p {{ strike.tau_fall }}p)
Vstrike strike_ret 0 0
{%- else %}
Vstrike 0 strike_ret 0
Istrike strike_ret {{ strike.node }} EXP(0 {i0} {{ strike.time }}p {{ strike.tau_rise }}p {{ strike.time }}p {{ strike.tau_fall }}p)
{%- endif %}
* Delivered charge, integrated by ngspice: 1 V on qint is one charge unit
Fcharge 0 qint Vstrike 1
Ccharge qint 0 {{ unit_coulombs }}
Rcharge qint 0 1e18
