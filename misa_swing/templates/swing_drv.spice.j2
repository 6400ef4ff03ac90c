{{ header }}
{% include "drivers/" ~ d.topology ~ ".spice.j2" %}
