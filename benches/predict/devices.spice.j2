{# Device arrays of the design point, one subcircuit a role #}
{% macro array(role) %}
* {{ role.name }}: {{ role.device }}, {{ role.units }} x {{ role.fingers }} fingers, W = {{ role.width }} a unit, L = {{ role.length }}
.subckt {{ role.name }} d g s b
{% for unit in range(role.units) %}
x{{ unit }} d g s b {{ role.device }} w={{ role.width }} l={{ role.length }} {{ role.fingers_parameter }}={{ role.fingers }}
{% endfor %}
.ends {{ role.name }}
{% endmacro %}
