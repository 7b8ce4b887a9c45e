# Model bench hiding the model package

The model bench was first written as benches/model.py. Every script that puts benches/ on `sys.path` and then imports `from model import settle` (the loop bench, tests/test_settle.py) got the bench script instead, because model/ has no `__init__.py` and a plain module on any path entry wins over a namespace package. The loop bench stopped with an ImportError.

The bench is now benches/model_bench.py, and the signoff bench keeps the name `model`.
