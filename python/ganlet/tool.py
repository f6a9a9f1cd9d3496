"""Logged tool runs"""

import shutil
import subprocess


class ToolError(RuntimeError):
    pass


def run_logged(command, log, cwd=None, on_line=None):
    """Run a tool, write its output to log as it comes, pass each line to on_line, and return the output.

    A missing tool or a non-zero exit raises. A hung tool is left to the sign-off run's own time limit.
    """
    tool = shutil.which(command[0])
    if tool is None:
        raise ToolError(f"{command[0]} is not on the PATH")
    lines = []
    with open(log, "w") as record:
        process = subprocess.Popen([tool, *command[1:]], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   errors="replace", cwd=cwd)
        for line in process.stdout:
            record.write(line)
            lines.append(line)
            if on_line:
                on_line(line)
        status = process.wait()
    if status != 0:
        raise ToolError(f"{command[0]} exited with code {status}; see {log}")
    return "".join(lines)
