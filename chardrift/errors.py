"""Errors that the command line turns into exit codes.

InputError: bad input (exit 2), always naming the file, the line (0 when the file as a whole is
meant) and the field; OptionError, a bad command-line value, names its option instead. RunFailed: a simulation or a check that could not give a value (exit 1),
naming the deck and the log where there is one.
"""


class InputError(Exception):
    def __init__(self, file, line, field, message):
        self.file = str(file)
        self.line = int(line or 0)
        self.field = field
        self.message = message
        super().__init__(f"{self.file}:{self.line}: {field}: {message}")


class OptionError(InputError):
    """A bad command-line value: names the option (`--age`), not a file and line."""

    def __init__(self, option, message):
        super().__init__("command line", 0, option, message)
        self.option = option
        self.args = (f"option {option}: {message}",)

    def __str__(self):
        return f"option {self.option}: {self.message}"


class RunFailed(Exception):
    def __init__(self, message, deck=None, log=None):
        self.deck = deck
        self.log = log
        where = ""
        if deck is not None:
            where += f" (deck {deck}"
            where += f", log {log})" if log is not None else ")"
        super().__init__(message + where)
