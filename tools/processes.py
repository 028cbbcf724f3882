"""One program run to its end with its own CPU time, while other runs go on beside it."""
import os
import subprocess


def run_timed(command, cwd, stdout, stderr=subprocess.STDOUT, env=None):
    """Runs command with the given output streams -> (exit status, CPU seconds of it and its children).
    wait4 counts this program alone, where the process-wide children's total would count its neighbours;
    the program is killed if the wait is interrupted."""
    process = subprocess.Popen(command, cwd=cwd, stdout=stdout, stderr=stderr, env=env)
    try:
        _, status, usage = os.wait4(process.pid, 0)
    except BaseException:
        process.kill()
        process.wait()
        raise
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime
