import re

from .errors import ParameterError

NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_]*$")


def format_value(value):
    if isinstance(value, bool):
        raise TypeError("a boolean is not a SPICE value")
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


class Subckt:
    def __init__(self, name, ports):
        if not NAME.match(name):
            raise ParameterError(name, "name", f"{name!r} is not a SPICE name")
        for port in ports:
            if not NAME.match(port):
                raise ParameterError(name, "ports", f"{port!r} is not a SPICE net name")
        if len({port.upper() for port in ports}) != len(ports):
            raise ParameterError(name, "ports", "a port is named twice")
        self.name = name
        self.ports = list(ports)
        self.instances = []
        self._counts = {}

    def add(self, prefix, nets, model, params=None):
        params = dict(params or {})
        if any(key.lower() == "m" for key in params):
            raise ParameterError(self.name, "m", "repeat the instance, never m=")
        for net in nets:
            if not NAME.match(net):
                raise ParameterError(self.name, "nets", f"{net!r} is not a SPICE net name")
        if not NAME.match(prefix):
            raise ParameterError(self.name, "prefix", f"{prefix!r} is not a SPICE name")
        self._counts[prefix] = self._counts.get(prefix, 0) + 1
        name = f"{prefix}{self._counts[prefix]}"
        self.instances.append((name, list(nets), model, params))
        return name

    def text(self):
        lines = [f".subckt {self.name} {' '.join(self.ports)}"]
        for name, nets, model, params in self.instances:
            words = [name, *nets, model]
            words += [f"{key}={format_value(value)}" for key, value in params.items()]
            lines.append(" ".join(words))
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"
