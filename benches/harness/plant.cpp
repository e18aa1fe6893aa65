// Lane plant for the logic harness
#include "plant.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <set>
#include <sstream>

// case file

namespace {

std::string trim(const std::string &text)
{
    const char *space = " \t\r\n";
    size_t first = text.find_first_not_of(space);
    if (first == std::string::npos)
        return "";
    return text.substr(first, text.find_last_not_of(space) - first + 1);
}

double number(const std::string &key, const std::string &text)
{
    char *end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || !std::isfinite(value))
        throw CaseError{key + ": not a number: '" + text + "'"};
    return value;
}

long integer(const std::string &key, const std::string &text)
{
    double value = number(key, text);
    if (value != std::floor(value))
        throw CaseError{key + ": not an integer: '" + text + "'"};
    return static_cast<long>(value);
}

void numbers(const std::string &key, const std::string &text, double *values, size_t count)
{
    std::string spaced = text;
    for (char &ch : spaced)
        if (ch == ',')
            ch = ' ';
    std::istringstream stream(spaced);
    std::vector<std::string> items;
    std::string item;
    while (stream >> item)
        items.push_back(item);
    if (items.size() != count)
        throw CaseError{key + ": needs " + std::to_string(count) + " values, got " + std::to_string(items.size())};
    for (size_t index = 0; index < count; ++index)
        values[index] = number(key, items[index]);
}

long ranged(const std::string &key, const std::string &text, long low, long high)
{
    long value = integer(key, text);
    if (value < low || value > high)
        throw CaseError{key + ": " + text + " is outside " + std::to_string(low) + ".." + std::to_string(high)};
    return value;
}

}  // namespace

Case read_case(const std::string &path)
{
    std::ifstream file(path);
    if (!file)
        throw CaseError{"cannot read case file " + path};

    std::map<std::string, std::string> entries;
    std::string line;
    int number_of_line = 0;
    while (std::getline(file, line)) {
        ++number_of_line;
        size_t hash = line.find('#');
        if (hash != std::string::npos)
            line.erase(hash);
        line = trim(line);
        if (line.empty())
            continue;
        size_t equals = line.find('=');
        if (equals == std::string::npos)
            throw CaseError{path + ":" + std::to_string(number_of_line) + ": no '=' in '" + line + "'"};
        std::string key = trim(line.substr(0, equals));
        std::string value = trim(line.substr(equals + 1));
        if (key.empty() || value.empty())
            throw CaseError{path + ":" + std::to_string(number_of_line) + ": empty key or value"};
        if (!entries.emplace(key, value).second)
            throw CaseError{path + ": " + key + " given twice"};
    }

    Case c;
    for (const char *key : {"lsb_mv", "offset_mv", "cmp_offset_mv", "cmp_step_mv", "scores_mv"})
        if (!entries.count(key))
            throw CaseError{path + ": " + key + " is missing"};

    // expectations are the logic bench's, so a case file runs here as it is
    for (const auto &[key, value] : entries) {
        if (key.rfind("expect_", 0) == 0)
            continue;
        if (key == "lsb_mv")
            c.lsb_mv = number(key, value);
        else if (key == "msb_scale")
            c.msb_scale = number(key, value);
        else if (key == "dac_weights")
            numbers(key, value, c.dac_weights, 7);
        else if (key == "offset_mv")
            c.offset_mv = number(key, value);
        else if (key == "boost_offset_mv")
            numbers(key, value, c.boost_offset_mv, 8);
        else if (key == "cmp_offset_mv")
            c.cmp_offset_mv = number(key, value);
        else if (key == "cmp_step_mv")
            c.cmp_step_mv = number(key, value);
        else if (key == "noise_mv")
            c.noise_mv = number(key, value);
        else if (key == "seed")
            c.seed = static_cast<uint64_t>(ranged(key, value, 0, 1L << 40));
        else if (key == "scores_mv")
            numbers(key, value, c.scores_mv, 8);
        else if (key == "votes")
            c.votes = static_cast<int>(ranged(key, value, 0, 255));
        else if (key == "divider")
            c.divider = static_cast<int>(ranged(key, value, 0, 255));
        else if (key == "timeout_trim")
            c.timeout_trim = ranged(key, value, 0, 0xFFFFFF);
        else if (key == "timeout_train")
            c.timeout_train = ranged(key, value, 0, 0xFFFFFF);
        else if (key == "timeout_retrim")
            c.timeout_retrim = ranged(key, value, 0, 0xFFFFFF);
        else if (key == "monitor_answers")
            c.monitor_answers = ranged(key, value, 0, 1) == 1;
        else if (key == "clkword_stop_after")
            c.clkword_stop_after = ranged(key, value, 0, 100000000);
        else if (key == "clock_parity")
            c.clock_parity = static_cast<int>(ranged(key, value, 0, 1));
        else if (key == "capture") {
            if (value != "none" && value != "prbs" && value != "host_word")
                throw CaseError{key + ": must be none, prbs or host_word, got '" + value + "'"};
            c.capture = value;
        } else if (key == "max_word_clocks")
            c.max_word_clocks = ranged(key, value, 1000, 100000000);
        else
            throw CaseError{path + ": unknown key " + key};
    }

    if (!(c.lsb_mv > 0))
        throw CaseError{"lsb_mv must be positive"};
    if (c.noise_mv < 0)
        throw CaseError{"noise_mv must not be negative"};
    for (double score : c.scores_mv)
        if (std::round(score * 10) < -32768 || std::round(score * 10) > 32767)
            throw CaseError{"scores_mv must lie in -3276.8..3276.7 mV"};
    return c;
}

// codes

bool Controls::operator!=(const Controls &other) const
{
    return pad_code != other.pad_code || cmp_code != other.cmp_code || boost_code != other.boost_code ||
           bal != other.bal || swap != other.swap || cmp_short != other.cmp_short;
}

int signed_code(bool sign, unsigned magnitude)
{
    return sign ? static_cast<int>(magnitude) : -static_cast<int>(magnitude);
}

int thermometer_code(unsigned bits)
{
    for (int code = 0; code <= 7; ++code)
        if (bits == (1u << code) - 1)
            return code;
    return -1;
}

// plant

Plant::Plant(const Case &c) : c_(c), rng_(c.seed) {}

double Plant::dac_mv(int code) const
{
    unsigned magnitude = static_cast<unsigned>(std::abs(code));
    double sum = 0;
    for (int bit = 0; bit < 7; ++bit) {
        double weight = c_.dac_weights[bit] * (bit == 6 ? c_.msb_scale : 1.0);
        if (magnitude & (1u << bit))
            sum += (1 << bit) * c_.lsb_mv * weight;
    }
    return code < 0 ? -sum : sum;
}

double Plant::pad_offset_mv(int pad_code, int boost_code) const
{
    return c_.offset_mv + c_.boost_offset_mv[boost_code] - dac_mv(pad_code);
}

int Plant::null_code(int boost_code) const
{
    int best = 0;
    for (int code = -127; code <= 127; ++code) {
        double error = std::fabs(pad_offset_mv(code, boost_code));
        double least = std::fabs(pad_offset_mv(best, boost_code));
        if (error < least || (error == least && std::abs(code) < std::abs(best)))
            best = code;
    }
    return best;
}

// splitmix64 and Box-Muller, so every platform draws the same noise for a seed
double Plant::gaussian()
{
    if (spare_valid_) {
        spare_valid_ = false;
        return spare_;
    }
    auto uniform = [this]() {
        rng_ += 0x9E3779B97F4A7C15ull;
        uint64_t z = rng_;
        z = (z ^ (z >> 30)) * 0xBF58476D1CE4E5B9ull;
        z = (z ^ (z >> 27)) * 0x94D049BB133111EBull;
        z ^= z >> 31;
        return (static_cast<double>(z >> 11) + 0.5) / 9007199254740992.0;
    };
    double radius = std::sqrt(-2.0 * std::log(uniform()));
    double angle = 6.283185307179586 * uniform();
    spare_ = radius * std::sin(angle);
    spare_valid_ = true;
    return radius * std::cos(angle);
}

bool Plant::decide(const Controls &held)
{
    ++decisions;
    double seen;
    if (held.cmp_short) {
        seen = 0;
    } else {
        double pads = pad_offset_mv(held.pad_code, held.boost_code);

        // With bal low the pads carry data, which swamps any offset.
        if (!held.bal) {
            ++bal_low_decisions;
            pads += held.data_bit ? 165.0 : -165.0;
        }
        seen = held.swap ? -pads : pads;
    }
    double noise = c_.noise_mv * gaussian();
    return seen + c_.cmp_offset_mv - c_.cmp_step_mv * held.cmp_code + noise > 0;
}

void Plant::monitor_edge(bool start, int boost_code)
{
    if (start) {
        ++monitor_starts;
        done_ = false;
        code_ = boost_code;
        remaining_ = 4096;
        return;
    }
    if (remaining_ == 0)
        return;
    if (boost_code != code_)
        ++monitor_code_changes;
    if (--remaining_ == 0 && c_.monitor_answers) {
        double score = code_ >= 0 ? c_.scores_mv[code_] : 0.0;
        score_ = static_cast<int16_t>(std::lround(score * 10));
        done_ = true;
    }
}

// d stream checks

std::vector<int> prbs7(int count, int state)
{
    std::vector<int> bits(count);
    for (int index = 0; index < count; ++index) {
        int next = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | next) & 0x7F;
        bits[index] = next;
    }
    return bits;
}

PrbsCheck check_prbs(const std::vector<uint8_t> &bits)
{
    PrbsCheck check;
    check.bits = static_cast<long>(bits.size());
    check.errors = check.bits;
    std::vector<int> reference = prbs7(127);
    for (int phase = 0; phase < 127; ++phase) {
        long errors = 0;
        for (size_t index = 0; index < bits.size(); ++index)
            errors += bits[index] != reference[(phase + index) % 127];
        if (errors < check.errors) {
            check.errors = errors;
            check.phase = phase;
        }
    }
    return check;
}

// The stream must split into whole words, bits 0..15 then 16..31 of one host
// word each, with the words in the order they were written and none skipped.
OrderCheck check_word_order(const std::vector<uint16_t> &halves, const std::vector<uint32_t> &words)
{
    OrderCheck check;
    check.halves = static_cast<long>(halves.size());
    for (size_t align = 0; align < 2 && !check.ok; ++align) {
        size_t current = 0;
        long transitions = 0;
        bool valid = true;
        for (size_t index = align; index + 1 < halves.size() && valid; index += 2) {
            uint32_t word = halves[index] | (static_cast<uint32_t>(halves[index + 1]) << 16);
            if (word == words[current])
                continue;
            if (current + 1 < words.size() && word == words[current + 1]) {
                ++current;
                ++transitions;
            } else {
                valid = false;
            }
        }
        if (valid && transitions > check.transitions)
            check.transitions = transitions;
        check.ok = valid && transitions == static_cast<long>(words.size()) - 1;
    }
    return check;
}
