#include "Vfromb_model.h"
#include "verilated.h"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <sstream>
#include <string>
#include <vector>

namespace {

const double kPeriod = 500e-9;

struct Switch {
    double time;
    int join;
    int park;
};

[[noreturn]] void fail(const std::string& message) {
    std::fprintf(stderr, "fromb_model_tb: %s\n", message.c_str());
    std::exit(2);
}

double number(const std::map<std::string, std::string>& options, const std::string& key, double fallback) {
    auto found = options.find(key);
    if (found == options.end()) return fallback;
    char* end = nullptr;
    double value = std::strtod(found->second.c_str(), &end);
    if (end == found->second.c_str() || *end != '\0' || !std::isfinite(value))
        fail("bad number for " + key + ": " + found->second);
    return value;
}

std::vector<Switch> switches(const std::string& text) {
    std::vector<Switch> list;
    std::stringstream items(text);
    std::string item;
    while (std::getline(items, item, ',')) {
        Switch entry{};
        char tail = 0;
        if (std::sscanf(item.c_str(), "%lf:%d:%d%c", &entry.time, &entry.join, &entry.park, &tail) != 3 ||
            entry.join < 0 || entry.join > 3 || entry.park < 0 || entry.park > 3)
            fail("bad switch entry: " + item);
        list.push_back(entry);
    }
    return list;
}

}  // namespace

int main(int argc, char** argv) {
    std::map<std::string, std::string> options;
    const char* known[] = {"wave", "amplitude", "frequency", "step_time", "first", "count", "common", "code",
                           "switch"};
    for (int k = 1; k < argc; ++k) {
        std::string argument(argv[k]);
        if (!argument.empty() && argument[0] == '+') continue;
        auto equal = argument.find('=');
        if (equal == std::string::npos) fail("argument is not key=value: " + argument);
        std::string key = argument.substr(0, equal);
        bool valid = false;
        for (const char* name : known) valid = valid || key == name;
        if (!valid) fail("unknown key " + key);
        options[key] = argument.substr(equal + 1);
    }

    const std::string wave = options.count("wave") ? options["wave"] : "step";
    if (wave != "step" && wave != "tone") fail("wave is step or tone, not " + wave);
    const double amplitude = number(options, "amplitude", 0.1);
    const double frequency = number(options, "frequency", 25e3);
    const double step_time = number(options, "step_time", 15e-6);
    const double first = number(options, "first", 10.25e-6);
    const double count = number(options, "count", 70);
    const double common = number(options, "common", 2.2);
    const double code = number(options, "code", 0);
    if (count < 1 || count != std::floor(count)) fail("count must be a positive whole number");
    if (code < 0 || code > 3 || code != std::floor(code)) fail("code must be 0, 1, 2 or 3");
    std::vector<Switch> schedule{{0.0, static_cast<int>(code), 3 - static_cast<int>(code)}};
    if (options.count("switch"))
        for (const Switch& entry : switches(options["switch"])) schedule.push_back(entry);

    VerilatedContext context;
    context.commandArgs(argc, argv);
    Vfromb_model model(&context);

    // clk rises at 0 (p1), falls at half a period; the input is read as clk falls
    long printed = 0;
    for (long edge = 0; printed < static_cast<long>(count); ++edge) {
        const double time = 0.5 * kPeriod * static_cast<double>(edge);
        double differential = 0.0;
        if (wave == "step")
            differential = time >= step_time ? amplitude : 0.0;
        else
            differential = 0.5 * amplitude * std::sin(2.0 * M_PI * frequency * time);
        model.vinp = common + differential / 2.0;
        model.vinn = common - differential / 2.0;
        for (const Switch& entry : schedule)
            if (time >= entry.time) {
                model.bank_join = entry.join;
                model.bank_park = entry.park;
            }
        model.clk = (edge % 2 == 0) ? 1 : 0;
        model.eval();
        if (context.gotFinish()) fail("model finished early");
        if (model.clk == 0 && time >= first - 1e-12) {
            std::printf("%.9e %.15e %.15e\n", time, model.voutp, model.voutn);
            ++printed;
        }
    }
    model.final();
    return 0;
}
