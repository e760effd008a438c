import sys


class Status:
    # one line redrawn in place on a terminal
    def __init__(self, stream=None):
        self.stream = stream or sys.stderr
        self.live = self.stream.isatty()
        self._width = 0

    def _draw(self, text):
        # pad over the last line drawn, which may have been longer
        self.stream.write("\r" + text.ljust(self._width))
        self._width = max(self._width, len(text))


class Steps(Status):
    # a line for each step of a stage, redrawn on a terminal and written
    # one after another to a file
    def __init__(self, stage, total, stream=None):
        super().__init__(stream)
        self.stage = stage
        self.total = total
        self.done = 0

    def step(self, name):
        self.done += 1
        text = f"{self.stage}: {self.done} of {self.total} {name}"
        if self.live:
            self._draw(text)
        else:
            self.stream.write(text + "\n")
        self.stream.flush()

    def end(self):
        if self.live and self._width:
            self.stream.write("\n")
            self.stream.flush()
            self._width = 0

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.end()


class Progress(Status):
    # counts of a batch of ngspice runs. A file gets a line each time another
    # tenth of the decks has ended and one at the end, so that a log shows
    # where a long stage stands and reads the same on any machine.
    def __init__(self, stage, total, stream=None):
        super().__init__(stream)
        self.stage = stage
        self.total = total
        self.cached = 0
        self.ran = 0
        self.failed = 0
        self._tenths = 0

    @property
    def finished(self):
        return self.cached + self.ran + self.failed

    def line(self, stopped=False):
        decks = "deck" if self.total == 1 else "decks"
        counts = f"{self.cached} cached, {self.ran} run, {self.failed} failed"
        if stopped:
            return f"{self.stage}: stopped at {self.finished} of {self.total} {decks}, {counts}"
        if self.finished == self.total:
            return f"{self.stage}: {self.total} {decks}, {counts}"
        return f"{self.stage}: {self.finished} of {self.total} {decks}, {counts}"

    def show(self):
        if self.live:
            self._draw(self.line())
            self.stream.flush()
            return
        if self.finished >= self.total:
            return
        tenths = 10 * self.finished // self.total
        if tenths > self._tenths:
            self._tenths = tenths
            self.stream.write(self.line() + "\n")
            self.stream.flush()

    def end(self, stopped=False):
        if self.live:
            self._draw(self.line(stopped))
            self.stream.write("\n")
        else:
            self.stream.write(self.line(stopped) + "\n")
        self.stream.flush()
