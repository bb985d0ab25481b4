class ParameterError(ValueError):
    def __init__(self, cell, parameter, message):
        self.cell = cell
        self.parameter = parameter
        super().__init__(f"{cell}: parameter {parameter}: {message}")
