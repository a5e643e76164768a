"""Generated documents, rendered from the package's templates."""

import jinja2


def render(template, filters, **context):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("nunquant", "templates"),
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True,
                                     undefined=jinja2.StrictUndefined)
    environment.globals["zip"] = zip
    environment.filters.update(filters)
    return environment.get_template(template).render(**context)


def write(texts):
    """Write every generated file, each path to its text, once all of them are rendered."""
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
