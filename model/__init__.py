from model.params import LoopParams, ParamsError, load_params, save_params
from model.loop import closed_loop, response
from model.plant import Plant
