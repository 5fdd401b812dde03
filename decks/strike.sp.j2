* moat-watch {{ kind }} deck: {{ cell }} {{ latch }} {{ node }} held {{ held }} clock {{ clock }} corner {{ corner }}
* card {{ card }} sha256 {{ provenance.card_sha }}
* netlist {{ cell }} sha256 {{ provenance.netlist_sha }}
{%- if view_note %}
* {{ view_note }}
{%- endif %}
* osdi {{ osdi }} sha256 {{ provenance.osdi_sha }}
* {{ provenance.ngspice }}
* engine {{ engine }}
{%- if strike_note %}
* strike {{ strike_note }}
{%- endif %}
* expect vdd={{ vdd }} judged={{ judged | join(",") }} levels={{ expected | join(",") }}{% if unchecked %} unchecked={{ unchecked | join(",") }}{% endif %}
{%- if kind == "playback" %}
.control
pre_osdi {{ osdi }}
.endc
{%- endif %}
.include {{ card }}
{%- if aged %}

* NBTI age {{ aged.age }}: {{ aged.model.name }} is {{ aged.base }} with dvtshift raised by {{ aged.dvth_mv }} mV
* stressed {{ aged.stressed | join(" ") }}
{% include "model.sp.j2" %}
{%- endif %}
{%- if variation %}

* Threshold variation: {{ variation }}, written as delvtrand on each device line
{%- endif %}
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

{% include "pulse.sp.j2" %}
{#- Hold the known nodes in the operating point, not just start from them: with .nodeset, Newton ran into NaN for some aged decks #}
{%- if nodeset %}

* Solve the operating point with the levels the stimulus sets at time zero held
.ic{% for pair in nodeset %} v({{ pair[0] }})={{ pair[1] }}{% endfor %}
{%- endif %}

.tran 1p {{ stop }}p 0 {{ options.maxstep_ps }}p
{%- for probe in judged %}
.measure tran pre_{{ loop.index0 }} find v({{ probe }}) at={{ pre }}p
.measure tran end_{{ loop.index0 }} find v({{ probe }}) at={{ stop }}p
{%- endfor %}
.measure tran qdel find v(qint) at={{ stop }}p
{%- for node in nodes %}
.measure tran node_{{ loop.index0 }} find v({{ node }}) at={{ pre }}p
{%- endfor %}
.end
