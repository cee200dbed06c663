# SPICE rendering from Jinja2 templates

from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).resolve().parent.parent / "templates"


class RenderError(ValueError):
    """A template that is missing or asks for a parameter that was not given."""


def render(template: str, **params) -> str:
    """Render one template with strict parameters."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    try:
        return environment.get_template(template).render(**params)
    except jinja2.TemplateNotFound as error:
        raise RenderError(f"no template {template} in {TEMPLATES}") from error
    except jinja2.UndefinedError as error:
        raise RenderError(f"template {template}: {error}") from error
