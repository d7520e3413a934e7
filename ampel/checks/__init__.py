"""Own checks on written libraries."""


class CheckError(RuntimeError):
    pass
