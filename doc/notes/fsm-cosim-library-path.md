# Giving d_cosim the library path

ngspice does not expand `$ROOT` in a `.model` line. With `simulation="$ROOT/build/cosim/ibaref_trim_cosim.so"` in a plain ngspice run, d_cosim looked for a relative path starting with `$ROOT` under its own library folder. The failed load is only an instance message (`d_cosim failed to load simulation binary`), and the transient then runs to the end with every output held at 0. A test must look for that message, or it reads a stuck bus as a result.

`altermod` cannot set the path from `.control` either, because it evaluates the new value as a number. A `cd $ROOT` before `tran` does load a relative path, but `cd $inputdir` after it did not return to the deck's folder in batch mode, and `print >` then wrote its file into the project root.

The signoff tool's help gives `$ROOT` as the project's root for d_cosim, and the tool replaces `$ROOT` and `${ROOT}` as text in the deck and in the project files it includes before ngspice reads them. The plain line is therefore the one to use:

    .model ibaref_trim d_cosim simulation="$ROOT/build/cosim/ibaref_trim_cosim.so"

The pytest test makes the same replacement in its copy of the deck and fails on the load message. The line has not yet been run through `signoff sim`.
