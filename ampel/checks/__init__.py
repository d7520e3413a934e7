"""Own checks on written libraries."""


class CheckError(RuntimeError):
    pass


def report(name: str, args, check) -> int:
    """Run one check, print its lines and a count; a check that cannot run fails."""
    print(f"check {name}: {args.cell} at {args.corner}")
    try:
        lines = check()
    except (CheckError, LookupError, StopIteration, ValueError, OSError) as error:
        print(f"FAIL check {name} could not run: {error!r}")
        return 1
    for line in lines:
        print(line)
    failed = sum(line.startswith("FAIL") for line in lines)
    print(f"check {name}: {len(lines) - failed} passed, {failed} failed")
    return 1 if failed or not lines else 0
