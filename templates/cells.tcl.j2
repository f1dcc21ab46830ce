# {{ plan.name }}: written by 'epitas layout' from {{ source }}
# Run from the project root after the cells it holds: magic -dnull -noconsole -rcfile <kit magicrc> this.tcl
# The library is sourced inside the catch: Magic exits 0 when a script it was given fails.
if {[catch {
    source {{ library }}

    # Cells as drawn, kept as they are in their GDS
    gds readonly true
{% for path in subcells %}
    gds read {{ path }}
{% endfor %}
    epitas::start {{ plan.name }}
{% for cell, x, y in plan.instances %}
    box values 0 0 0 0
    getcell {{ cell }} child 0 0 parent {{ um(x) }}um {{ um(y) }}um
{% endfor %}

    # Jumpers on metal3
{% for jumper in plan.jumpers %}
    epitas::wire m3 {{ um(jumper.left) }} {{ um(jumper.y) }} {{ um(jumper.right) }} {{ um(jumper.y) }} 0.3 ;# {{ jumper.net }}
{% endfor %}

    # Risers on metal4
{% for net, x, y1, y2 in plan.risers %}
    epitas::wire m4 {{ um(x) }} {{ um(y1) }} {{ um(x) }} {{ um(y2) }} 0.3 ;# {{ net }}
{% endfor %}
{% for x, y in plan.vias %}
    epitas::via via3 {{ um(x) }} {{ um(y) }}
{% endfor %}

    # Ports
{% for layer, box in plan.pads %}
    epitas::rect {{ layer }} {{ um(box[0]) }} {{ um(box[1]) }} {{ um(box[2]) }} {{ um(box[3]) }}
{% endfor %}
{% for net, index, layer, box in plan.labels %}
    epitas::port_label {{ net }} {{ index }} {{ layer }} {{ um(box[0]) }} {{ um(box[1]) }} {{ um(box[2]) }} {{ um(box[3]) }}
{% endfor %}

    epitas::write_gds {{ plan.name }} {{ gds }}
} message]} {
    puts stderr "epitas: {{ plan.name }}: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
