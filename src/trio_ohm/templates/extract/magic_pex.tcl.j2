# trio-ohm parasitic extraction of {{ topcell }} with Magic ({{ kit }} tech), run by hand with:
#   PDK={{ pdk }} magic -dnull -noconsole -rcfile {{ magicrc }} {{ script_name }}
# Kit PCells are flattened into the cell so their devices extract as sg13_hv_* with the cell's wiring.
{% for pattern in flatten %}
gds flatglob {{ pattern }}
{% endfor %}
gds read {{ gds }}
load {{ topcell }}
select top cell
port makeall
extract path {{ run_dir }}
extract do capacitance
extract do coupling
extract do adjust
{% if resistance %}
extract do resistance
{% endif %}
extract all
{% if resistance %}
extresist tolerance 10
extresist all
ext2spice extresist on
{% endif %}
ext2spice lvs
{% if merge %}
# parallel fingers of one device (same terminals, W, L) become one instance with M=n: the kit's mismatch
# scales delvto / factuo by 1/sqrt(m l w), so the statistics are those of the n separate fingers
ext2spice merge aggressive
{% endif %}
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o {{ out }}
quit -noprompt
