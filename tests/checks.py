"""plumsa test helpers"""
import sys


class Checks:
    """Named checks of one test file, a line each as they run."""

    def __init__(self, suite):
        self.suite = suite
        self.failed = []

    def check(self, name, ok, detail=""):
        print(f"{self.suite} test {name}: {'pass' if ok else 'FAIL'} {detail}".rstrip())
        if not ok:
            self.failed.append(name)
        return ok

    def raises(self, name, fn, errors):
        """A check that fn raises one of errors."""
        try:
            fn()
        except errors:
            return self.check(name, True)
        return self.check(name, False, "(no error raised)")

    def finish(self):
        if self.failed:
            print(f"{self.suite} tests: {len(self.failed)} failed: {', '.join(self.failed)}")
            sys.exit(1)
        print(f"{self.suite} tests: all passed")
