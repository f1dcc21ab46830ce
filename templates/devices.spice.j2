{% for block in blocks %}
* {{ block }}
{% for item in cell.devices if item.block == block %}
{% if item.kind == "resistor" %}
x{{ item.name }} {{ item.p }} {{ item.n }} {{ item.b }} {{ item.model }} w={{ number(item.w) }}u l={{ number(item.l) }}u
{% elif item.kind == "capacitor" %}
x{{ item.name }} {{ item.p }} {{ item.n }} {{ item.model }} w={{ number(item.w) }}u l={{ number(item.l) }}u
{% else %}
x{{ item.name }} {{ item.d }} {{ item.g }} {{ item.s }} {{ item.b }} {{ item.model }} w={{ number(item.w) }}u l={{ number(item.l) }}u ng={{ item.ng }}
{% endif %}
{% endfor %}
{% endfor %}
