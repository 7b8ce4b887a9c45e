# Model module hidden by the loop bench

A script that put both benches/ and model/ on `sys.path` imported `loop` and got benches/loop.py, which has none of the model's functions, and stopped with an AttributeError.

Both files are named loop.py, and Python takes the first one on the path. The tests now load model/loop.py from its path under another name, model/loop.py appends benches/ and tools/ to the path instead of putting them first, and the README tells callers to import it as `from model import loop`.
