PASS, FAIL, UNREADABLE = 0, 1, 2


class Unreadable(Exception):
    pass


def finish(name, check, args):
    """Run check(args), which returns (results, failures), and print its lines and verdict."""
    try:
        results, failures = check(args)
    except Unreadable as error:
        print(f"{name}: FAIL: {error}")
        return UNREADABLE
    for label, value in results:
        print(f"{label} = {value}")
    if failures:
        print(f"{name}: FAIL: " + "; ".join(failures))
        return FAIL
    print(f"{name}: PASS")
    return PASS
