"""SPICE decks from the jinja2 templates."""

import jinja2

ENVIRONMENT = jinja2.Environment(
    loader=jinja2.PackageLoader("ubet", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=False,
)


def render(template, **context):
    return ENVIRONMENT.get_template(template).render(**context)
