#include "Vlanes.h"
#include "Vlanes__Dpi.h"
#include "verilated.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

constexpr int STEPS = 128;
constexpr int CURVE_POINTS = 1000;
constexpr double PERIOD = 1.0 / 6.4e6;

const std::vector<std::string> PARAMETERS = {
    "ota1_gbw_hz", "ota2_gbw_hz", "ota1_dc_gain", "ota2_dc_gain", "ota1_rout_ohm", "ota2_rout_ohm",
    "r1_ohm", "rdac1_ohm", "r2_ohm", "rdac2_ohm", "rh_ohm", "c1_f", "c2_f", "csum1_f", "csum2_f",
    "vdac1_one_v", "vdac1_zero_v", "vdac2_one_v", "vdac2_zero_v", "vh_one_v", "vh_zero_v",
    "td_s", "hrz_start_s", "hrz_width_s", "dac_edge_s", "dac_skew_s", "comp_delay_s", "comp_noise_v", "noise_in_vrms"};

const std::vector<std::string> SETTINGS = {
    "cycles", "tone_cycles", "tone_bin", "tone_phase", "amplitude_v", "dc_v", "input_seed", "comparator_seed",
    "peak_start", "peak_stop", "servo_cycles"};

struct Curve {
    std::vector<double> vs, f;
};

struct Run {
    std::map<std::string, double> values;
    Curve curves[2];
    std::vector<int> replay;
    bool has_replay = false;
};

double number(const std::string& word, const std::string& where) {
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0' || !std::isfinite(value))
        throw std::runtime_error(where + ": '" + word + "' is not a number");
    return value;
}

Run read_run(const std::string& path) {
    std::ifstream file(path);
    if (!file)
        throw std::runtime_error(path + ": cannot open");

    std::set<std::string> known(PARAMETERS.begin(), PARAMETERS.end());
    known.insert(SETTINGS.begin(), SETTINGS.end());

    Run run;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        std::string where = path + ":" + std::to_string(line_number);
        line = line.substr(0, line.find('#'));
        std::istringstream words(line);
        std::vector<std::string> fields;
        for (std::string word; words >> word;)
            fields.push_back(word);
        if (fields.empty())
            continue;

        const std::string& name = fields[0];
        if (name == "ota1_curve" || name == "ota2_curve") {
            if (fields.size() != 3)
                throw std::runtime_error(where + ": a curve point needs two values");
            Curve& curve = run.curves[name == "ota1_curve" ? 0 : 1];
            curve.vs.push_back(number(fields[1], where));
            curve.f.push_back(number(fields[2], where));
        } else if (name == "replay") {
            if (fields.size() != 2 || run.has_replay)
                throw std::runtime_error(where + ": one replay line with one string of bits");
            for (char bit : fields[1]) {
                if (bit != '0' && bit != '1')
                    throw std::runtime_error(where + ": replay bits must be 0 or 1");
                run.replay.push_back(bit - '0');
            }
            run.has_replay = true;
        } else if (known.count(name)) {
            if (fields.size() != 2)
                throw std::runtime_error(where + ": " + name + " needs one value");
            if (run.values.count(name))
                throw std::runtime_error(where + ": " + name + " given twice");
            run.values[name] = number(fields[1], where);
        } else {
            throw std::runtime_error(where + ": unknown name '" + name + "'");
        }
    }

    for (const auto& group : {PARAMETERS, SETTINGS})
        for (const auto& name : group)
            if (!run.values.count(name))
                throw std::runtime_error(path + ": " + name + " missing");
    for (int index = 0; index < 2; ++index) {
        const Curve& curve = run.curves[index];
        if (curve.vs.size() < 2 || curve.vs.size() > CURVE_POINTS)
            throw std::runtime_error(path + ": a curve needs 2 to " + std::to_string(CURVE_POINTS) + " points");
        for (size_t point = 1; point < curve.vs.size(); ++point)
            if (curve.vs[point] <= curve.vs[point - 1])
                throw std::runtime_error(path + ": curve vs must increase strictly");
    }
    if (run.has_replay && run.replay.size() != static_cast<size_t>(run.values["cycles"]))
        throw std::runtime_error(path + ": replay holds " + std::to_string(run.replay.size()) + " bits, cycles is " +
                                 std::to_string(static_cast<long>(run.values["cycles"])));
    return run;
}

// runs of the present group, by lane; spare lanes repeat the group's last run
std::vector<const Run*> loaded;

struct Lane {
    size_t index = 0;
    const Run* run = nullptr;
    long cycles = 0, peak_start = 0, peak_stop = 0;
    double proportional = 0, integral = 0, servo_sum = 0;
    long ones = 0;
    std::ofstream bits, trace;
};

struct Figures {
    long cycles = 0, ones = 0;
    double x1_peak = 0, x2_peak = 0;
};

void open_lane(Lane& lane, size_t index, const Run& run, const std::string& bits_path, const std::string& trace_path) {
    const auto& values = run.values;
    lane.index = index;
    lane.run = &run;
    lane.cycles = static_cast<long>(values.at("cycles"));
    lane.peak_start = static_cast<long>(values.at("peak_start"));
    lane.peak_stop = static_cast<long>(values.at("peak_stop"));
    if (lane.cycles < 1 || lane.peak_start < 0 || lane.peak_stop > lane.cycles || lane.peak_stop <= lane.peak_start)
        throw std::runtime_error("peak window must lie inside the run");

    // Servo on the input: per cycle, x1 moves by -input * PERIOD / (r1 c1), so these
    // gains give a critically damped loop with two poles at 2 servo_cycles. Its target
    // is the x1 at which the second integrator's dac currents balance for the bit of
    // the cycle, because the mean of x1 is set there in the closed loop and a servo to
    // zero would shift the whole replay.
    const double servo_cycles = run.has_replay ? values.at("servo_cycles") : 0.0;
    const double plant = PERIOD / (values.at("r1_ohm") * values.at("c1_f"));
    lane.proportional = servo_cycles > 0 ? 1.0 / (plant * servo_cycles) : 0.0;
    lane.integral = servo_cycles > 0 ? 1.0 / (4 * plant * servo_cycles * servo_cycles) : 0.0;

    lane.bits.open(bits_path);
    if (!lane.bits)
        throw std::runtime_error(bits_path + ": cannot write");
    if (!trace_path.empty()) {
        lane.trace.open(trace_path);
        if (!lane.trace)
            throw std::runtime_error(trace_path + ": cannot write");
        lane.trace << "time x1 x2 vs1 vs2 bit\n";
        lane.trace.precision(9);
    }
}

// Runs with input noise go in groups of one input seed, with the noisy runs first, because
// the lanes share the noise source of lane 0. Runs without input noise fill the rest.
std::vector<std::vector<size_t>> groups(const std::vector<Run>& runs) {
    std::vector<long> seeds;
    std::map<long, std::vector<size_t>> noisy;
    std::vector<size_t> quiet;
    for (size_t index = 0; index < runs.size(); ++index) {
        const auto& values = runs[index].values;
        if (values.at("noise_in_vrms") == 0.0) {
            quiet.push_back(index);
            continue;
        }
        const long seed = static_cast<long>(values.at("input_seed"));
        if (!noisy.count(seed))
            seeds.push_back(seed);
        noisy[seed].push_back(index);
    }

    std::vector<std::vector<size_t>> result;
    size_t next_quiet = 0;
    for (long seed : seeds)
        for (size_t first = 0; first < noisy[seed].size(); first += LANES) {
            const auto& members = noisy[seed];
            std::vector<size_t> group(members.begin() + first,
                                      members.begin() + std::min(first + static_cast<size_t>(LANES), members.size()));
            while (group.size() < static_cast<size_t>(LANES) && next_quiet < quiet.size())
                group.push_back(quiet[next_quiet++]);
            result.push_back(group);
        }
    for (; next_quiet < quiet.size(); next_quiet += LANES) {
        const size_t last = std::min(next_quiet + static_cast<size_t>(LANES), quiet.size());
        result.emplace_back(quiet.begin() + next_quiet, quiet.begin() + last);
    }
    return result;
}

void simulate_group(const std::vector<Run>& runs, const std::vector<size_t>& group,
                    const std::vector<std::string>& bits_paths, const std::string& trace_path,
                    std::vector<Figures>& figures) {
    const size_t count = group.size();
    std::vector<Lane> lanes(count);
    loaded.assign(LANES, &runs[group.back()]);
    long cycles = 0;
    for (size_t lane = 0; lane < count; ++lane) {
        loaded[lane] = &runs[group[lane]];
        open_lane(lanes[lane], group[lane], runs[group[lane]], bits_paths[group[lane]], trace_path);
        cycles = std::max(cycles, lanes[lane].cycles);
    }
    const bool tracing = !trace_path.empty();

    auto context = std::make_unique<VerilatedContext>();
    Vlanes top(context.get());
    top.clk = 0;
    top.replay_bit = 0;
    for (int lane = 0; lane < LANES; ++lane)
        top.offset_v[lane] = 0.0;
    top.eval();

    // Lanes past their own run go on with the group and are not read. Every step reads all
    // lanes, with a weight of 0 or 1 for the counted ones, to keep the loop free of branches.
    std::array<double, LANES> x1_sums{}, x1_peaks{}, x2_peaks{}, weights{};
    for (long cycle = 0; cycle < cycles; ++cycle) {
        weights.fill(0.0);
        for (size_t index = 0; index < count; ++index) {
            Lane& lane = lanes[index];
            if (cycle >= lane.cycles)
                continue;
            if (cycle >= lane.peak_start && cycle < lane.peak_stop)
                weights[index] = 1.0;
            if (lane.run->has_replay) {
                const unsigned long next = cycle + 1 < lane.cycles ? lane.run->replay[cycle + 1] : 0;
                top.replay_bit = (top.replay_bit & ~(1ul << index)) | next << index;
            }
            const bool bit = top.bit_now >> index & 1;
            lane.bits << int(bit) << '\n';
            lane.ones += bit;
            x1_sums[index] = 0.0;
        }

        for (int step = 0; step < STEPS; ++step) {
            top.clk = !top.clk;
            top.eval();

            for (int lane = 0; lane < LANES; ++lane) {
                x1_sums[lane] += top.x1[lane];
                x1_peaks[lane] = std::max(x1_peaks[lane], weights[lane] * std::fabs(top.x1[lane]));
                x2_peaks[lane] = std::max(x2_peaks[lane], weights[lane] * std::fabs(top.x2[lane]));
            }
            if (tracing && weights[0] != 0.0)
                lanes[0].trace << (cycle + (step + 1.0) / STEPS) * PERIOD << ' ' << top.x1[0] << ' ' << top.x2[0] << ' '
                               << top.vs1[0] << ' ' << top.vs2[0] << ' ' << (top.bit_now & 1) << '\n';
        }

        for (size_t index = 0; index < count; ++index) {
            Lane& lane = lanes[index];
            if (cycle >= lane.cycles)
                continue;
            if (lane.proportional > 0) {
                const auto& values = lane.run->values;
                const bool one = lane.run->replay[cycle];
                const double dac2 = values.at(one ? "vdac2_one_v" : "vdac2_zero_v");
                const double hrz = values.at(one ? "vh_one_v" : "vh_zero_v") * values.at("hrz_width_s") / PERIOD;
                const double target = values.at("r2_ohm") * (dac2 / values.at("rdac2_ohm") + hrz / values.at("rh_ohm"));
                const double error = x1_sums[index] / STEPS - target;
                lane.servo_sum += error;
                top.offset_v[index] = lane.proportional * error + lane.integral * lane.servo_sum;
            }
            if (!std::isfinite(top.x1[index]) || !std::isfinite(top.x2[index]))
                throw std::runtime_error("state is no longer finite at cycle " + std::to_string(cycle) + " of " +
                                         bits_paths[lane.index]);
        }
    }
    top.final();

    for (Lane& lane : lanes) {
        lane.bits.close();
        if (!lane.bits)
            throw std::runtime_error(bits_paths[lane.index] + ": write failed");
    }
    for (size_t index = 0; index < count; ++index)
        figures[lanes[index].index] = {lanes[index].cycles, lanes[index].ones, x1_peaks[index], x2_peaks[index]};
}

void simulate(const std::vector<Run>& runs, const std::vector<std::string>& bits_paths, const std::string& trace_path) {
    std::vector<Figures> figures(runs.size());
    for (const auto& group : groups(runs))
        simulate_group(runs, group, bits_paths, trace_path, figures);
    for (size_t index = 0; index < runs.size(); ++index)
        std::printf("run = %zu\ncycles = %ld\nones = %ld\nx1_peak_v = %.6g\nx2_peak_v = %.6g\n", index,
                    figures[index].cycles, figures[index].ones, figures[index].x1_peak, figures[index].x2_peak);
}

}  // namespace

double setting(int lane, const char* name) {
    const Run& run = *loaded.at(lane);
    std::string key(name);
    if (key == "replay")
        return run.has_replay;
    if (key == "first_bit")
        return run.has_replay ? run.replay[0] : 0;
    if (key == "tone_hz")
        return run.values.at("tone_bin") / (run.values.at("tone_cycles") * PERIOD);
    auto found = run.values.find(key);
    if (found == run.values.end()) {
        std::fprintf(stderr, "error: the model asked for '%s', which the run file does not give\n", name);
        std::exit(1);
    }
    return found->second;
}

int curve_length(int lane, int curve) {
    return static_cast<int>(loaded.at(lane)->curves[curve - 1].vs.size());
}

double curve_point(int lane, int curve, int index, int column) {
    const Curve& points = loaded.at(lane)->curves[curve - 1];
    return column == 0 ? points.vs.at(index) : points.f.at(index);
}

int main(int argc, char** argv) {
    std::vector<std::string> arguments(argv + 1, argv + argc);
    if (arguments.size() == 1 && arguments[0] == "--lanes") {
        std::printf("%d\n", LANES);
        return 0;
    }
    std::string trace_path;
    if (arguments.size() >= 2 && arguments[0] == "--trace") {
        trace_path = arguments[1];
        arguments.erase(arguments.begin(), arguments.begin() + 2);
    }
    if (arguments.empty() || arguments.size() % 2 != 0 || (!trace_path.empty() && arguments.size() != 2)) {
        std::fprintf(stderr, "usage: %s [--trace TRACE_FILE] RUN_FILE BITS_FILE [RUN_FILE BITS_FILE ...]\n"
                             "       %s --lanes\n"
                             "a trace takes exactly one run\n", argv[0], argv[0]);
        return 2;
    }
    try {
        std::vector<Run> runs;
        std::vector<std::string> bits_paths;
        for (size_t index = 0; index < arguments.size(); index += 2) {
            runs.push_back(read_run(arguments[index]));
            bits_paths.push_back(arguments[index + 1]);
        }
        simulate(runs, bits_paths, trace_path);
        return 0;
    } catch (const std::exception& error) {
        std::fprintf(stderr, "error: %s\n", error.what());
        return 1;
    }
}
