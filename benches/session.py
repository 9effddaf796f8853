"""An interactive ngspice process, paused and resumed by the bench that drives it."""
import re
import subprocess

FAILURES = re.compile(r"\berror\b|timestep too small|simulation\(s\) aborted|singular", re.IGNORECASE)


class SessionError(Exception):
    pass


class Session:
    MARK = "@@session"

    def __init__(self, folder, deck, log, error=SessionError):
        self.log = log
        self.error = error
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)

    def send(self, *commands):
        """Sends the commands and returns what ngspice printed until it had done them all."""
        for command in commands + (f"echo {self.MARK}",):
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        reply = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(reply))
                raise self.error("ngspice ended in the middle of the run")
            if line.strip() == self.MARK:
                break
            reply.append(line)
        text = "".join(reply)
        self.log.write(text)
        self.log.flush()
        failed = [line for line in reply if FAILURES.search(line)]
        if failed:
            raise self.error(f"ngspice: {failed[0].strip()}")
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.write(self.process.stdout.read() if self.process.stdout else "")
