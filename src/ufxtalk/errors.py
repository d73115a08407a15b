class UfxtalkError(Exception):
    """A known failure. The command line prints it as one line and exits with 1."""


class KitError(UfxtalkError):
    pass


class FunctionError(UfxtalkError, ValueError):
    pass


class TableError(UfxtalkError, ValueError):
    pass


class SimulationError(UfxtalkError):
    pass


class CharacterisationError(UfxtalkError):
    pass


class LibertyError(UfxtalkError):
    pass


class FolderError(UfxtalkError):
    pass


class UsageError(UfxtalkError):
    """Arguments that cannot work together. The command line prints its usage line and exits with 2."""


class RefinementError(CharacterisationError):
    def __init__(self, message, worst):
        super().__init__(message)
        self.worst = worst      # Worst(error, fraction, point, quantity)


class NetError(UfxtalkError, ValueError):
    pass
