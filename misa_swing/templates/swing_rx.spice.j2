{{ header }}
{% include "receivers/" ~ r.topology ~ ".spice.j2" %}
