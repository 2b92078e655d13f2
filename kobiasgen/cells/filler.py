def check(base, params):
    if not isinstance(params.get("sites"), int) or params["sites"] < 1:
        raise ValueError(f"{base}: sites must be a whole number")


def signals(params):
    return []


def devices(params, style):
    return []


def draw(layout, template, params, style):
    template.frame(layout, params["sites"], style)
