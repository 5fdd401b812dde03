.model {{ aged.model.name }} {{ aged.model.kind }}
{%- for row in aged.model.params | batch(4) %}
+{% for pair in row %} {{ pair[0] }}={{ pair[1] }}{% endfor %}
{%- endfor %}
