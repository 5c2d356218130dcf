// ==============================================================================
// model_main.cpp    Verilator main of the modulator model
// ==============================================================================

#include <memory>

#include "Vmodel_bench.h"
#include "verilated.h"

// Finish quietly: the caller reads only the model's own lines
void vl_finish(const char*, int, const char*) {
    Verilated::threadContextp()->gotFinish(true);
}

int main(int argc, char** argv) {
    const auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    const auto bench = std::make_unique<Vmodel_bench>(context.get());

    while (!context->gotFinish()) {
        bench->eval();
        if (!bench->eventsPending()) break;
        context->time(bench->nextTimeSlot());
    }

    bench->final();
    return context->gotFinish() ? 0 : 1;
}
