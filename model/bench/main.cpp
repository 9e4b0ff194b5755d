#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <memory>
#include <string>

#include "Vsdm_model.h"
#include "verilated.h"

namespace {

const char *usage =
    "usage: sdm_model --cycles N --code C --out FILE (--dc X | --amplitude A --frequency HZ)"
    " [+params=FILE] [+seed=N]\n";

[[noreturn]] void fail(const std::string &message) {
    std::fprintf(stderr, "sdm_model: %s\n%s", message.c_str(), usage);
    std::exit(2);
}

double number(const char *text, const char *option) {
    char *end = nullptr;
    double value = std::strtod(text, &end);
    if (end == text || *end != '\0' || !std::isfinite(value)) fail(std::string("bad value for ") + option);
    return value;
}

long whole(const char *text, const char *option) {
    char *end = nullptr;
    long value = std::strtol(text, &end, 10);
    if (end == text || *end != '\0') fail(std::string("bad value for ") + option);
    return value;
}

}  // namespace

int main(int argc, char **argv) {
    long cycles = -1, code = -1;
    double dc = NAN, amplitude = NAN, frequency = NAN;
    const char *out = nullptr;

    for (int i = 1; i < argc; i++) {
        const char *option = argv[i];
        if (option[0] == '+') continue;
        if (i + 1 >= argc) fail(std::string("no value after ") + option);
        const char *value = argv[++i];
        if (!std::strcmp(option, "--cycles")) cycles = whole(value, option);
        else if (!std::strcmp(option, "--code")) code = whole(value, option);
        else if (!std::strcmp(option, "--dc")) dc = number(value, option);
        else if (!std::strcmp(option, "--amplitude")) amplitude = number(value, option);
        else if (!std::strcmp(option, "--frequency")) frequency = number(value, option);
        else if (!std::strcmp(option, "--out")) out = value;
        else fail(std::string("unknown option ") + option);
    }
    if (cycles < 1) fail("--cycles must be at least 1");
    if (code < 0 || code > 31) fail("--code must lie in 0 to 31");
    if (!out) fail("--out is needed");
    bool sine = !std::isnan(amplitude) || !std::isnan(frequency);
    if (sine == !std::isnan(dc)) fail("give either --dc or --amplitude with --frequency");
    if (sine && (std::isnan(amplitude) || std::isnan(frequency))) fail("a sine needs --amplitude and --frequency");

    FILE *file = std::fopen(out, "w");
    if (!file) fail(std::string("cannot write ") + out);

    const auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    const auto model = std::make_unique<Vsdm_model>(context.get());

    // xin is set before each rising edge, at the time of that edge (period 1 us)
    const double two_pi = 2.0 * std::acos(-1.0);
    model->code = code;
    model->clk = 0;
    model->eval();
    for (long n = 0; n < cycles; n++) {
        model->xin = sine ? amplitude * std::sin(two_pi * frequency * n * 1e-6) : dc;
        model->clk = 1;
        model->eval();
        context->timeInc(500);
        model->clk = 0;
        model->eval();
        context->timeInc(500);
        std::fputc(model->bs ? '1' : '0', file);
    }
    std::fputc('\n', file);
    model->final();
    if (std::fclose(file) != 0) fail(std::string("cannot write ") + out);
    return 0;
}
