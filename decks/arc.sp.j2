* moat-watch arc deck: {{ cell }} {{ view }} {{ related }} to {{ pin }} {{ timing_type }} {{ edge }} corner {{ corner }}
* card {{ card }} sha256 {{ provenance.card_sha }}
* netlist {{ cell }} {{ view }} sha256 {{ provenance.netlist_sha }}
* osdi {{ osdi }} sha256 {{ provenance.osdi_sha }}
* {{ provenance.ngspice }}
* input {{ related }} {{ input_edge }} at {{ measured }} ps: {{ waveform }}, transition {{ transition }} ps; load {{ load }} fF
.include {{ card }}
.option reltol={{ options.reltol }} abstol={{ options.abstol }} method={{ options.method }}
.temp {{ temp }}

{{ subckt }}
Xcell {{ ports | join(" ") }} {{ cell }}

* Supplies and stimulus
Vdd VDD 0 {{ vdd }}
Vss VSS 0 0
{%- for source in sources %}
V{{ source.node }} {{ source.node }} 0 PWL({% for point in source.points %}{{ point[0] }}p {{ point[1] }}{% if not loop.last %} {% endif %}{% endfor %})
{%- endfor %}

* Load
Cload {{ pin }} 0 {{ load }}f
{%- if nodeset %}

* Solve the operating point with the levels of the switch-level model at time zero held
.ic{% for pair in nodeset %} v({{ pair[0] }})={{ pair[1] }}{% endfor %}
{%- endif %}

.tran 1p {{ stop }}p 0 {{ max_step }}p
.measure tran input_at when v({{ related }})={{ input_volts }} {{ input_edge }}=1 td={{ measured }}p
.measure tran output_at when v({{ pin }})={{ output_volts }} {{ edge }}=1 td={{ measured }}p
.end
