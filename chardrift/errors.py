"""Errors that the command line turns into exit codes.

InputError: bad input (exit 2), naming the file, the line where one applies (0 when the file as a
whole is meant, and then left out of the message) and the field. OptionError, a bad command-line
value, names its option or argument instead. RunFailed: a simulation or a check that could not
give a value (exit 1), naming the deck and the log where there is one. Terminated: SIGTERM, taken
the way an interrupt is (exit 143).
"""


class InputError(Exception):
    def __init__(self, file, line, field, message):
        self.file = str(file)
        self.line = int(line or 0)
        self.field = field
        self.message = message
        where = f"{self.file}:{self.line}" if self.line else self.file
        super().__init__(f"{where}: {field}: {message}")

    def __reduce__(self):
        # a worker process sends its error back by pickle
        return (self.__class__, (self.file, self.line, self.field, self.message))


class OptionError(InputError):
    """A bad command-line value: names the option (`--age`) or the argument (`mission`), not a
    file and line."""

    def __init__(self, option, message):
        super().__init__("command line", 0, option, message)
        self.option = option
        self.args = (str(self),)

    def __reduce__(self):
        return (self.__class__, (self.option, self.message))

    def __str__(self):
        kind = "option" if self.option.startswith("-") else "argument"
        return f"{kind} {self.option}: {self.message}"


class RunFailed(Exception):
    def __init__(self, message, deck=None, log=None):
        self.message = message
        self.deck = deck
        self.log = log
        where = ""
        if deck is not None:
            where += f" (deck {deck}"
            where += f", log {log})" if log is not None else ")"
        elif log is not None:
            where = f" (log {log})"
        super().__init__(message + where)


class Terminated(KeyboardInterrupt):
    """SIGTERM (as `timeout` sends it). A KeyboardInterrupt, so every handler that stops the
    ngspice children on an interrupt stops them here too."""
