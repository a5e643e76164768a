"""Generated documents, rendered from the package's templates."""

import jinja2


def render(template, filters, **context):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("nunquant", "templates"),
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True,
                                     undefined=jinja2.StrictUndefined)
    environment.globals["zip"] = zip
    environment.filters.update(filters)
    return environment.get_template(template).render(**context)
