# ============================================================================
# spice.py    render the jinja2 SPICE templates
# ============================================================================

from jinja2 import Environment, PackageLoader, StrictUndefined

_ENVIRONMENT = Environment(loader=PackageLoader("oshprim"), undefined=StrictUndefined,
                           keep_trailing_newline=True)


def render(cell, **values):
    return _ENVIRONMENT.get_template(f"{cell}.spice.j2").render(**values)
