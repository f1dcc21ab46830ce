# {{ plan.name }}: written by 'epitas layout' from {{ source }}
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> this.tcl
# The library is sourced inside the catch: Magic exits 0 when a script it was given fails.
if {[catch {
    source {{ library }}

    epitas::start {{ plan.name }}

    # Devices
{% for device in plan.devices %}
{% set box = device.instance_box() %}
{% if device.resistor %}
    epitas::resistor {{ device.name }} {{ um(box[0]) }} {{ um(box[1]) }} {{ um(box[2] - box[0]) }} {{ um(box[3] - box[1]) }} {{ um(device.width) }} {{ um(device.length) }}
{% elif device.capacitor %}
    epitas::capacitor {{ device.name }} {{ um(box[0]) }} {{ um(box[1]) }} {{ um(box[2] - box[0]) }} {{ um(box[3] - box[1]) }} {{ um(device.width) }} {{ um(device.length) }}
{% else %}
    epitas::device {{ device.name }} {{ device.model }} {{ um(box[0]) }} {{ um(box[1]) }} {{ um(box[2] - box[0]) }} {{ um(box[3] - box[1]) }} {{ device.orient }} {{ um(device.finger) }} {{ um(device.length) }} {{ device.fingers }} {{ "top" if device.gate_up else "bottom" }}
{% endif %}
{% endfor %}

    # Well and tap rings
{% for well in plan.wells %}
    epitas::nwell {{ um(well[0]) }} {{ um(well[1]) }} {{ um(well[2]) }} {{ um(well[3]) }}
{% endfor %}
{% for ring in plan.rings %}
    epitas::ring {{ ring[0] }} {{ um(ring[1]) }} {{ um(ring[2]) }} {{ um(ring[3]) }} {{ um(ring[4]) }} 0.6
{% endfor %}
{% for strip in plan.strips %}
    epitas::tap_strip {{ strip[0] }} {{ um(strip[1]) }} {{ um(strip[2]) }} {{ um(strip[3]) }} {{ um(strip[4]) }} 0.6
{% endfor %}

    # Gate vias
{% for x, y, direction in plan.gate_vias %}
    epitas::gate_via {{ um(x) }} {{ um(y) }} {{ direction }}
{% endfor %}

    # Stubs on metal2
{% for x, y1, y2 in plan.stubs %}
    epitas::wire m2 {{ um(x) }} {{ um(y1) }} {{ um(x) }} {{ um(y2) }} 0.2
{% endfor %}
{% for x1, x2, y in plan.bars %}
    epitas::wire m2 {{ um(x1) }} {{ um(y) }} {{ um(x2) }} {{ um(y) }} 0.3
{% endfor %}
{% for x, y1, y2, width in plan.wide_stubs %}
    epitas::wire m2 {{ um(x) }} {{ um(y1) }} {{ um(x) }} {{ um(y2) }} {{ um(width) }}
{% endfor %}

    # Tracks on metal3
{% for track in plan.tracks %}
    epitas::wire m3 {{ um(track.left) }} {{ um(track.y) }} {{ um(track.right) }} {{ um(track.y) }} {{ um(track.width) if track.wide else "0.3" }} ;# {{ track.net }}
{% endfor %}

    # Risers and jogs on metal4
{% for net, x, y1, y2 in plan.risers %}
    epitas::wire m4 {{ um(x) }} {{ um(y1) }} {{ um(x) }} {{ um(y2) }} 0.3 ;# {{ net }}
{% endfor %}

    # Track vias
{% for x, y in plan.track_vias %}
    epitas::via via2 {{ um(x) }} {{ um(y) }}
{% endfor %}

{% for x, y in plan.riser_vias %}
    epitas::via via3 {{ um(x) }} {{ um(y) }}
{% endfor %}
{% for cut, x, y, columns, rows in plan.via_arrays %}
    epitas::via_array {{ cut }} {{ um(x) }} {{ um(y) }} {{ columns }} {{ rows }}
{% endfor %}
{% for x, y, row, columns in plan.head_rows %}
    epitas::head_row {{ um(x) }} {{ um(y) }} {{ um(row) }} {{ columns }}
{% endfor %}

    # Ring ties
{% for x, y in plan.stacks %}
    epitas::via_stack {{ um(x) }} {{ um(y) }}
{% endfor %}

{% if plan.leads %}
    # Plate leads
{% for lead in plan.leads %}
    epitas::plate_lead {{ lead.plate }} {{ um(lead.x) }} {{ um(lead.y) }} {{ um(lead.to) }} {{ um(lead.width) }} {{ um(lead.height) }} {{ lead.top_cuts|join(" ") }} {{ lead.cuts|join(" ") }}
{% endfor %}

{% endif %}
    # Ports
{% for net, index, layer, box in plan.labels %}
    epitas::port_label {{ net }} {{ index }} {{ layer }} {{ um(box[0]) }} {{ um(box[1]) }} {{ um(box[2]) }} {{ um(box[3]) }}
{% endfor %}

    epitas::write_gds {{ plan.name }} {{ gds }}
} message]} {
    puts stderr "epitas: {{ plan.name }}: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
