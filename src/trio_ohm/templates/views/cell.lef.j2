# trio-ohm {{ version }}: abstract of {{ cell }}, read from its GDS ({{ gds_name }})
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO {{ cell }}
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN {{ cell }} {{ "%.3f" | format(-x0) }} {{ "%.3f" | format(-y0) }} ;
  SIZE {{ "%.3f" | format(width) }} BY {{ "%.3f" | format(height) }} ;
  SYMMETRY X Y ;
{% for p in pins %}
  PIN {{ p.name }}
    DIRECTION {{ p.direction }} ;
    USE {{ p.use }} ;
    PORT
{% for layer, rects in p.ports.items() %}
      LAYER {{ layer }} ;
{% for r in rects %}
        RECT {{ "%.3f %.3f %.3f %.3f" | format(*r) }} ;
{% endfor %}
{% endfor %}
    END
  END {{ p.name }}
{% endfor %}
  OBS
{% for layer, rects in obs.items() %}
    LAYER {{ layer }} ;
{% for r in rects %}
      RECT {{ "%.3f %.3f %.3f %.3f" | format(*r) }} ;
{% endfor %}
{% endfor %}
  END
END {{ cell }}

END LIBRARY
