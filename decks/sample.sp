{{ title }}
* One Monte Carlo sample: every figure's circuit is loaded in turn from its own
* file beside this deck. Each file sets the sample's seed and holds one copy of
* the cell, so every section draws the same mismatch. Each section prints its
* own figures after a `section = K` line, and a failed section fails its own
* figures only.

.control
set num_threads=1
echo "sections = {{ sections|length }}"
{%- for section in sections %}

* {{ section.title }}
echo "section = {{ loop.index }}"
source {{ section.file }}
{{ section.control }}
{%- if section.keep %}
* Keep the reference delay for the searches that use it
set keptplot = $curplot
setplot const
let {{ section.keep }} = {$keptplot}.ref_delay
{%- endif %}
destroy all
remcirc
{%- endfor %}
quit
.endc
.end
